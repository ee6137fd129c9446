notaboost settle: alternating full-scale steps, then one long amplification phase
.param fast=0 period=500n
* clocks through 100 ohm, the sixth amplification phase lasts 2 us
.include settle_clocks.spice
.include settle_stage.spice

.control
save v(adcp) v(adcn) v(xstage.outp) v(xstage.outn) v(p1) v(p2) v(p2e) v(svinp) v(svinn) i(vsup)
tran 0.1n 5600n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(adcp) v(adcn) v(xstage.outp) v(xstage.outn) v(p1) v(p2) v(p2e) v(svinp) v(svinn) i(vsup)
.endc
.end
