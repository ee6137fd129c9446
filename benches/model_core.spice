* the core held in the amplification phase, inputs and outputs driven by sources: its
* transconductance, output admittance and input capacitance, and its output current at full
* input overdrive; included by the model bench after the corner's header and netlist
.option method=gear rshunt=1e10
.param vdrive=0

vsup vsupply 0 {vdd}
rsup vsupply vdd 1
iref vdd iref 10u
vvcm vcm 0 1.5

* clocks held in the amplification phase
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

.include mode_pin.spice
xbias vdd 0 iref vbp vbcn vbcp vbcm ibn ibp fast fastb vbpf vbnf bias
xcore vdd 0 inp inn outp outn vcm vbcm vbp vbcn vbcp ibn ibp p1 p1b p2 p2b vctl vbpf vbnf core

* inputs at the summing-node level and outputs at vcm; vctl at its refresh level
vinp inp 0 dc {1.5+vdrive/2} ac 0
vinn inn 0 dc {1.5-vdrive/2} ac 0
voutp outp 0 dc 1.5 ac 0
voutn outn 0 dc 1.5 ac 0
ecm vctl 0 vol='(v(outp)+v(outn))/2+v(vbcm)-v(vcm)'

.control
* transconductance: half-differential drive at the inputs
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac dec 20 100k 10g
set wr_singlescale
set wr_vecnames
wrdata model_gm.dat i(voutp) i(voutn) i(vinp) i(vinn)

* output admittance: half-differential drive at the outputs
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @voutp[acmag] = 0.5
alter @voutn[acmag] = 0.5
alter @voutn[acphase] = 180
ac dec 20 100k 10g
wrdata model_yout.dat i(voutp) i(voutn)

* output current at full overdrive, both signs
alterparam vdrive = 1
reset
op
print i(voutp) i(voutn) > model_slew_p.txt
alterparam vdrive = -1
reset
op
print i(voutp) i(voutn) > model_slew_n.txt
.endc
