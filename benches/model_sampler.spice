* the sampling network with every node around it driven by a source: in the sampling phase the
* sampling capacitors from the inputs, in the amplification phase the switch resistances and the
* capacitances at the summing nodes and outputs; and one capacitor unit alone at the corner;
* included by the model bench after the corner's header and netlist
.option method=gear rshunt=1e11
.param hold1=1

vsup vdd 0 {vdd}
vvcm vcm 0 1.5
vvinp vinp 0 dc 1.5 ac 0
vvinn vinn 0 dc 1.5 ac 0

* clocks held in one phase, the sampling phase with hold1 = 1
vp1 p1 0 {vdd*hold1}
vp1b p1b 0 {vdd*(1-hold1)}
vp1e p1e 0 {vdd*hold1}
vp1eb p1eb 0 {vdd*(1-hold1)}
vp2 p2 0 {vdd*(1-hold1)}
vp2b p2b 0 {vdd*hold1}
vp2e p2e 0 {vdd*(1-hold1)}
vp2eb p2eb 0 {vdd*hold1}

xsampler vdd 0 vinp vinn yp yn outp outn adcp adcn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb sampler
vyp yp 0 dc 1.5 ac 0
vyn yn 0 dc 1.5 ac 0
voutp outp 0 dc 1.5 ac 0
voutn outn 0 dc 1.5 ac 0
vadcp adcp 0 dc 1.5 ac 0
vadcn adcn 0 dc 1.5 ac 0

* the bottom plates float in the amplification phase, where a 1 S law behind a 1 ohm, 1 GF lowpass
* holds them at the sampled common mode at dc and is open in the ac runs; the node shunt alone
* would pull them to 0 V and read sbb at the wrong gate drive. The clocked stage leaves them 70 to
* 160 mV higher, which moves r_series by 2.6 % at tt (111.4 ohm at 1.5 V, 114.3 ohm at 1.611 V).
elawbp lawbp 0 vol='1.5-v(xsampler.bp)'
elawbn lawbn 0 vol='1.5-v(xsampler.bn)'
rlawbp lawbp slowbp 1 noisy=0
rlawbn lawbn slowbn 1 noisy=0
clawbp slowbp 0 1e9
clawbn slowbn 0 1e9
glawbp 0 xsampler.bp slowbp 0 {1-hold1}
glawbn 0 xsampler.bn slowbn 0 {1-hold1}

* one capacitor unit alone, the size of the adc sampling capacitor
xcunit cunit 0 cap_cmim w=25.82e-6 l=25.82e-6
vcunit cunit 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* sampling phase: each input driven alone, and the charge that its sampling capacitor draws
* read at vcm, so that the bottom-plate parasitics, which never reach the summing node, stay out
alter @vvinp[acmag] = 1
ac dec 10 100k 100meg
wrdata model_inp.dat i(vvcm) i(vcunit)
alter @vvinp[acmag] = 0
alter @vvinn[acmag] = 1
ac dec 10 100k 100meg
wrdata model_inn.dat i(vvcm)

* amplification phase: summing nodes driven
alterparam hold1 = 0
reset
alter @vvinn[acmag] = 0
alter @vcunit[acmag] = 0
alter @vyp[acmag] = 0.5
alter @vyn[acmag] = 0.5
alter @vyn[acphase] = 180
ac dec 10 100k 100meg
wrdata model_sum.dat i(vyp) i(vyn) i(voutp) i(voutn)

* outputs driven
alter @vyp[acmag] = 0
alter @vyn[acmag] = 0
alter @voutp[acmag] = 0.5
alter @voutn[acmag] = 0.5
alter @voutn[acphase] = 180
ac dec 10 100k 100meg
wrdata model_out.dat i(voutp) i(voutn) i(vadcp) i(vadcn)
.endc
