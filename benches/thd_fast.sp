notaboost thd_fast: 2 Vpp differential coherent tone, 7 cycles in 64 samples after 6 periods of warm-up, 4 MS/s mode
.include ../cells/stage.spice
.param vicm=1.5 vfs=0.25 ftone={7*4e6/64}
* the adc capacitors and the cmfb refresh plates float in one phase or the other, so every node
* gets a shunt for the operating point; 100 Gohm, because with 1 Tohm the operating point failed at
* some corners and mismatch samples and the transient then started far from the settled common mode
.option method=gear rshunt=1e11

vsup vsupply 0 {vdd}
rsup vsupply vdd 1
iref vdd iref 10u
vvcm svcm 0 1.5
rvcm svcm vcm 10

* tone through the source impedance
vvinp svinp 0 sin({vicm} {vfs/2} {ftone})
vvinn svinn 0 sin({vicm} {-vfs/2} {ftone})
rinp svinp vinp 1k
rinn svinn vinn 1k

* clocks through 100 ohm, sampling phase first
vp1 sp1 0 pulse({vdd} 0 119n 1n 1n 130n 250n)
vp1b sp1b 0 pulse(0 {vdd} 119n 1n 1n 130n 250n)
vp1e sp1e 0 pulse({vdd} 0 116n 1n 1n 133n 250n)
vp1eb sp1eb 0 pulse(0 {vdd} 116n 1n 1n 133n 250n)
vp2 sp2 0 pulse(0 {vdd} 125n 1n 1n 118n 250n)
vp2b sp2b 0 pulse({vdd} 0 125n 1n 1n 118n 250n)
vp2e sp2e 0 pulse(0 {vdd} 125n 1n 1n 115n 250n)
vp2eb sp2eb 0 pulse({vdd} 0 125n 1n 1n 115n 250n)
rp1 sp1 p1 100
rp1b sp1b p1b 100
rp1e sp1e p1e 100
rp1eb sp1eb p1eb 100
rp2 sp2 p2 100
rp2b sp2b p2b 100
rp2e sp2e p2e 100
rp2eb sp2eb p2eb 100

* 4 MS/s mode
.param fast=1
.include mode_pin.spice

xstage vdd 0 vinp vinn adcp adcn vcm iref p1 p1b p1e p1eb p2 p2b p2e p2eb fast fastb stage
xcadcp adcp 0 cap_cmim w=25.82u l=25.82u
xcadcn adcn 0 cap_cmim w=25.82u l=25.82u

* 6 periods of warm-up are enough because the stage starts from a settled common mode
.include stage_cm_law.spice

.control
save adcp adcn p2
tran 0.2n 17600n 0 1n
set wr_singlescale
set wr_vecnames
wrdata thd_fast.dat v(adcp) v(adcn) v(p2)
.endc
.end
