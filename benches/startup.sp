notaboost startup: supply, vcm, input and iref ramp together over 5 us while the clocks and full-scale steps run
.param fast=0 period=500n
.include startup_stage.spice

.control
save adcp adcn u1 u2 svinp svinn
tran 0.2n 15600n 0 5n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(adcp) v(adcn) v(u1) v(u2) v(svinp) v(svinn)
.endc
.end
