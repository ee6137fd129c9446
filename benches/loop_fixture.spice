* shared test fixture of the loop benches: the stage opened at every loop, from its blocks' schematics,
* since the booster and common-mode loops close inside the core
.include held_fixture.spice
.include open_stage.spice

xstage vdd 0 vinp vinn adcp adcn vcm iref p1 p1b p1e p1eb p2 p2b p2e p2eb
+ fast fastb outp outn vbcm yap yan ybp ybn gnap gnan gnbp gnbn gpap gpan gpbp gpbn vca vcb open_stage
