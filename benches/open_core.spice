* the stage with its drawn core whole and only the main loop cut, between the sampler's summing
* nodes (a) and the core's inputs (b), which lie outside the core; decks that instantiate it get
* the core's extraction. vca is the cmfb control node, brought out for its dc law.

.subckt open_core vdd vss vinp vinn adcp adcn vcm iref p1 p1b p1e p1eb p2 p2b p2e p2eb
+ fast fastb outp outn vbcm yap yan ybp ybn vca
xbias vdd vss iref vbp vbcn vbcp vbcm ibn ibp fast fastb vbpf vbnf bias
xcore vdd vss ybn ybp outp outn vcm vbcm vbp vbcn vbcp ibn ibp p1 p1b p2 p2b vca vbpf vbnf core
xsampler vdd vss vinp vinn yap yan outp outn adcp adcn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb sampler
.ends open_core
