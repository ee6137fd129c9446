notaboost mode_change: alternating full-scale steps while the mode pin changes four times
.include ../cells/stage.spice
.param vicm=1.5 vfs=0.25
* the adc capacitors and the cmfb refresh plates float in one phase or the other, so every node
* gets a shunt for the operating point, as in the settle bench
.option method=gear rshunt=1e11

* supply, reference and common mode
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
iref vdd iref 10u
vvcm svcm 0 1.5
rvcm svcm vcm 10

* clocks, mode pin and inputs through their source resistances
.include mode_change_clocks.spice
rinp svinp vinp 1k
rinn svinn vinn 1k

* stage and the adc sampling capacitors
xstage vdd 0 vinp vinn adcp adcn vcm iref p1 p1b p1e p1eb p2 p2b p2e p2eb fast fastb stage
xcadcp adcp 0 cap_cmim w=25.82u l=25.82u
xcadcn adcn 0 cap_cmim w=25.82u l=25.82u

* the stage starts from a settled common mode in the 2 MS/s mode
.include stage_cm_law.spice

.control
save v(adcp) v(adcn) v(xstage.outp) v(xstage.outn) v(p1) v(p2) v(p2e) v(fast) v(svinp) v(svinn)
+ v(xstage.vbp) v(xstage.vbcm) v(xstage.vctl) v(xstage.vbcn) v(xstage.vbcp) v(xstage.ibn)
+ v(xstage.ibp) v(xstage.vbpf) v(xstage.vbnf) v(xstage.xbias.vbn) v(xstage.xbias.nlev)
+ v(xstage.xbias.plev) v(vdd)
tran 0.1n 17020n 0 2n
set wr_singlescale
set wr_vecnames
wrdata mode_change.dat v(adcp) v(adcn) v(xstage.outp) v(xstage.outn) v(p1) v(p2) v(p2e) v(fast)
+ v(svinp) v(svinn) v(xstage.vbp) v(xstage.vbcm) v(xstage.vctl) v(xstage.vbcn) v(xstage.vbcp)
+ v(xstage.ibn) v(xstage.ibp) v(xstage.vbpf) v(xstage.vbnf) v(xstage.xbias.vbn)
+ v(xstage.xbias.nlev) v(xstage.xbias.plev) v(vdd)
.endc
.end
