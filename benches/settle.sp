notaboost settle: alternating full-scale steps, then one long amplification phase
.include ../cells/stage.spice
.param vicm=1.5 vfs=0.25
* the adc capacitors and the cmfb refresh plates float in one phase or the other, so every node
* gets a shunt for the operating point; 100 Gohm, because with 1 Tohm the operating point failed at
* some corners and mismatch samples and the transient then started far from the settled common mode
.option method=gear rshunt=1e11

* supply, reference and common mode
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
iref vdd iref 10u
vvcm svcm 0 1.5
rvcm svcm vcm 10

* inputs through the source impedance, full scale of opposite sign in turn, then zero for the offset
vvinp svinp 0 pwl(0n {vicm-vfs/2} 510n {vicm-vfs/2} 515n {vicm+vfs/2} 1010n {vicm+vfs/2} 1015n {vicm-vfs/2} 1510n {vicm-vfs/2} 1515n {vicm+vfs/2} 2010n {vicm+vfs/2} 2015n {vicm-vfs/2} 2510n {vicm-vfs/2} 2515n {vicm+vfs/2} 5010n {vicm+vfs/2} 5015n {vicm})
vvinn svinn 0 pwl(0n {vicm+vfs/2} 510n {vicm+vfs/2} 515n {vicm-vfs/2} 1010n {vicm-vfs/2} 1015n {vicm+vfs/2} 1510n {vicm+vfs/2} 1515n {vicm-vfs/2} 2010n {vicm-vfs/2} 2015n {vicm+vfs/2} 2510n {vicm+vfs/2} 2515n {vicm-vfs/2} 5010n {vicm-vfs/2} 5015n {vicm})
rinp svinp vinp 1k
rinn svinn vinn 1k

* clocks through 100 ohm, the sixth amplification phase lasts 2 us
.include settle_clocks.spice
.param fast=0
.include mode_pin.spice

* stage and the adc sampling capacitors
xstage vdd 0 vinp vinn adcp adcn vcm iref p1 p1b p1e p1eb p2 p2b p2e p2eb fast fastb stage
xcadcp adcp 0 cap_cmim w=25.82u l=25.82u
xcadcn adcn 0 cap_cmim w=25.82u l=25.82u

.include stage_cm_law.spice

.control
save v(adcp) v(adcn) v(xstage.outp) v(xstage.outn) v(p1) v(p2) v(p2e) v(svinp) v(svinn) i(vsup)
tran 0.1n 5600n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(adcp) v(adcn) v(xstage.outp) v(xstage.outn) v(p1) v(p2) v(p2e) v(svinp) v(svinn) i(vsup)
.endc
.end
