* the stage wired from its blocks with every loop brought out as a pair of cut nodes,
* a for the side that returns the signal and b for the side that drives the loop onward;
* a bench joins each pair with a 0 V source or a probe

.subckt open_stage vdd vss vinp vinn adcp adcn vcm iref p1 p1b p1e p1eb p2 p2b p2e p2eb
+ fast fastb outp outn vbcm yap yan ybp ybn gnap gnan gnbp gnbn gpap gpan gpbp gpbn vca vcb
xbias vdd vss iref vbp vbcn vbcp vbcm ibn ibp fast fastb vbpf vbnf bias
xota vdd vss ybn ybp outp outn gnbp gnbn fnp fnn gpbp gpbn spp spn vbp vbp vbcm vcb vbpf vbpf vbnf ota
xboostn vdd vss fnp fnn gnap gnan gnbp gnbn vbcn ibn boostn
xboostp vdd vss spp spn gpap gpan gpbp gpbn vbcp ibp boostp
xcmfb vdd vss outp outn vcm vbcm vca p1 p1b p2 p2b cmfb
xsampler vdd vss vinp vinn yap yan outp outn adcp adcn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb sampler

* the drawn core's capacitance, which its blocks' schematics do not carry
.include core_wires.spice
.ends open_stage
