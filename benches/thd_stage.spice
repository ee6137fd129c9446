* the thd bench of either mode: the stage clocked at the including deck's period, with a tone of 7
* cycles in 64 samples through the source impedance; the deck sets fast and period
.include ../cells/stage.spice
.param vicm=1.5 vfs=0.25 ftone={7/(64*period)}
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

.include clocks.spice
.include mode_pin.spice

xstage vdd 0 vinp vinn adcp adcn vcm iref p1 p1b p1e p1eb p2 p2b p2e p2eb fast fastb stage
xcadcp adcp 0 cap_cmim w=25.82u l=25.82u
xcadcn adcn 0 cap_cmim w=25.82u l=25.82u

* 6 periods of warm-up are enough because the stage starts from a settled common mode
.include stage_cm_law.spice
