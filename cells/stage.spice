* notaboost gain stage: core, bias and sampling network
.include core.spice
* yp carries the feedback from outp, so it drives the inverting input inn

.subckt stage vdd vss vinp vinn adcp adcn vcm iref p1 p1b p1e p1eb p2 p2b p2e p2eb fast fastb
xbias vdd vss iref vbp vbcn vbcp vbcm ibn ibp fast fastb vbpf vbnf bias
xcore vdd vss yn yp outp outn vcm vbcm vbp vbcn vbcp ibn ibp p1 p1b p2 p2b vctl vbpf vbnf core
xsampler vdd vss vinp vinn yp yn outp outn adcp adcn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb sampler
.ends stage
