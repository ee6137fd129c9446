notaboost dcgain_fast: open-loop gain of the core at -1, 0 and +1 V differential output, 4 MS/s mode
* typed out by fast_decks.py from dcgain.sp, do not edit
.param fast=1
.include dc_fixture.spice

* the input moves by about 40 nV between points at 120 dB, so the sweep is solved below the
* configuration's reltol of 1e-4 and the default vntol of 1 uV; 1e-6 gave the same gain, and lost
* the extracted core's operating point at ss_hot
.option reltol=1e-5 vntol=1e-9

xcore vdd 0 inp inn outp outn vcm vbcm vbp vbcn vbcp ibn ibp p1 p1b p2 p2b vctl vbpf vbnf core

* the gain is the slope of the dc transfer curve, output against input
.control
dc vset -1.05 1.05 0.05
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let vcmo = (v(outp) + v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata dcgain.dat vout vin vcmo
.endc
.end
