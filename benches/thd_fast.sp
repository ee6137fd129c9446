notaboost thd_fast: 2 Vpp differential coherent tone, 7 cycles in 64 samples after 6 periods of warm-up, 4 MS/s mode
.param fast=1 period=250n
.include thd_stage.spice

.control
save adcp adcn p2
tran 0.2n 17600n 0 2n
set wr_singlescale
set wr_vecnames
wrdata thd_fast.dat v(adcp) v(adcn) v(p2)
.endc
.end
