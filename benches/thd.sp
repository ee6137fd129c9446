notaboost thd: 2 Vpp differential coherent tone, 7 cycles in 64 samples after 6 periods of warm-up
.param fast=0 period=500n
.include thd_stage.spice

.control
save adcp adcn p2
tran 0.2n 35100n 0 2n
set wr_singlescale
set wr_vecnames
wrdata thd.dat v(adcp) v(adcn) v(p2)
.endc
.end
