* the settle bench of either mode: the stage clocked by the clock file that the including deck
* puts first, whose sixth amplification phase is long; the deck sets fast and period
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

* inputs through the source impedance, full scale of opposite sign in turn, changed 10 ns into each
* sampling phase, then zero for the offset after the long phase
vvinp svinp 0 pwl(0n {vicm-vfs/2} {period+10e-9} {vicm-vfs/2} {period+15e-9} {vicm+vfs/2} {2*period+10e-9} {vicm+vfs/2} {2*period+15e-9} {vicm-vfs/2} {3*period+10e-9} {vicm-vfs/2} {3*period+15e-9} {vicm+vfs/2} {4*period+10e-9} {vicm+vfs/2} {4*period+15e-9} {vicm-vfs/2} {5*period+10e-9} {vicm-vfs/2} {5*period+15e-9} {vicm+vfs/2} {10*period+10e-9} {vicm+vfs/2} {10*period+15e-9} {vicm})
vvinn svinn 0 pwl(0n {vicm+vfs/2} {period+10e-9} {vicm+vfs/2} {period+15e-9} {vicm-vfs/2} {2*period+10e-9} {vicm-vfs/2} {2*period+15e-9} {vicm+vfs/2} {3*period+10e-9} {vicm+vfs/2} {3*period+15e-9} {vicm-vfs/2} {4*period+10e-9} {vicm-vfs/2} {4*period+15e-9} {vicm+vfs/2} {5*period+10e-9} {vicm+vfs/2} {5*period+15e-9} {vicm-vfs/2} {10*period+10e-9} {vicm-vfs/2} {10*period+15e-9} {vicm})
rinp svinp vinp 1k
rinn svinn vinn 1k

.include mode_pin.spice

* stage and the adc sampling capacitors
xstage vdd 0 vinp vinn adcp adcn vcm iref p1 p1b p1e p1eb p2 p2b p2e p2eb fast fastb stage
xcadcp adcp 0 cap_cmim w=25.82u l=25.82u
xcadcn adcn 0 cap_cmim w=25.82u l=25.82u

.include stage_cm_law.spice
