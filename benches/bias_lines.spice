* the bias generator alone in the mode that the run sets, with the booster currents taken at about
* the levels of the boosters' diodes
vsup vdd 0 {vdd}
iref vdd iref 10u
.include mode_pin.spice

xbias vdd 0 iref vbp vbcn vbcp vbcm ibn ibp fast fastb vbpf vbnf bias
vibn ibn 0 {vdd-1}
vibp ibp 0 1

.control
op
set numdgt=12
print vbp vbcn vbcp vbcm vbpf vbnf vibn#branch vibp#branch > values.txt
.endc
