* the sampler alone, each side closed by a transconductor of 10 mS and 10 Mohm (gain 1e5) that
* holds its summing node at the common mode; four conversions of full-scale inputs of alternate
* sign, of which the last two are read just before sadc opens, since the first starts from the
* operating point and came out 0.3 mV from the third
.param period=500n vicm=1.5 vfs=0.25
* a tolerance far below the 0.05 % limit, since the figure is a small difference of two runs
.option method=gear rshunt=1e11 reltol=1e-6

vsup vdd 0 {vdd}
vvcm vcm 0 {vicm}
.include clocks.spice
vvinp vinp 0 pwl(0 {vicm+vfs/2} {1*period+10n} {vicm+vfs/2} {1*period+15n} {vicm-vfs/2} {2*period+10n} {vicm-vfs/2} {2*period+15n} {vicm+vfs/2} {3*period+10n} {vicm+vfs/2} {3*period+15n} {vicm-vfs/2})
vvinn vinn 0 pwl(0 {vicm-vfs/2} {1*period+10n} {vicm-vfs/2} {1*period+15n} {vicm+vfs/2} {2*period+10n} {vicm+vfs/2} {2*period+15n} {vicm-vfs/2} {3*period+10n} {vicm-vfs/2} {3*period+15n} {vicm+vfs/2})

xsampler vdd 0 vinp vinn yp yn outp outn adcp adcn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb sampler
* an ideal voltage amplifier of high gain stopped the transient on its capacitive loop
gampp outp 0 yp vcm 10m
rampp outp vcm 10meg
gampn outn 0 yn vcm 10m
rampn outn vcm 10meg
xcadcp adcp 0 cap_cmim w=25.82u l=25.82u
xcadcn adcn 0 cap_cmim w=25.82u l=25.82u

.control
save outp outn vinp vinn
tran 0.1n 2000n
set numdgt=12
meas tran outp_first find v(outp) at=1488n
meas tran outn_first find v(outn) at=1488n
meas tran outp_second find v(outp) at=1988n
meas tran outn_second find v(outn) at=1988n
meas tran vinp_first find v(vinp) at=1240n
meas tran vinn_first find v(vinn) at=1240n
meas tran vinp_second find v(vinp) at=1740n
meas tran vinn_second find v(vinn) at=1740n
print outp_first outn_first outp_second outn_second vinp_first vinn_first vinp_second vinn_second > values.txt
.endc
