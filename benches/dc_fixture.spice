* shared fixture of the dc benches, dcgain and headroom: supply, reference, clocks held in the
* amplification phase, the bias generator and the dc law; the including bench instantiates the
* core, or its blocks, between inp, inn, outp, outn and vctl
* 10 Gohm on every node lets the first point converge at the cold corners. It loads the outputs as
* well, so the gain read on it is a lower bound, 2 to 6 dB under the unloaded one.
.option method=gear rshunt=1e10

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

* dc law: each input follows the opposite output, offset by half of vset, so the outputs settle
* vset apart, and vctl sits at its refresh level against vcm; vset is swept from -1.05 V up,
* because single operating points near 0 V failed at the cold corners
vset vset 0 0
elawp inn 0 vol='v(outp) - v(vset)/2'
elawn inp 0 vol='v(outn) + v(vset)/2'
ecm vctl 0 vol='(v(outp)+v(outn))/2+v(vbcm)-v(vcm)'
