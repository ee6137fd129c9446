notaboost settle_fast: alternating full-scale steps, then one long amplification phase, 4 MS/s mode
.param fast=1 period=250n
* clocks through 100 ohm, the sixth amplification phase lasts 1 us
.include settle_fast_clocks.spice
.include settle_stage.spice

.control
save v(adcp) v(adcn) v(xstage.outp) v(xstage.outn) v(p1) v(p2) v(p2e) v(svinp) v(svinn) i(vsup)
tran 0.1n 2800n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata settle_fast.dat v(adcp) v(adcn) v(xstage.outp) v(xstage.outn) v(p1) v(p2) v(p2e) v(svinp) v(svinn) i(vsup)
.endc
.end
