* notaboost core: main ota, both boosters and the switched-capacitor cmfb
* vctl is a port so that a testbench can give the cmfb control node its dc law

.subckt core vdd vss inp inn outp outn vcm vbcm vbp vbcn vbcp ibn ibp p1 p1b p2 p2b vctl vbpf vbnf
xota vdd vss inp inn outp outn gcnp gcnn fnp fnn gcpp gcpn spp spn vbp vbp vbcm vctl vbpf vbpf vbnf ota
xboostn vdd vss fnp fnn gcnp gcnn gcnp gcnn vbcn ibn boostn
xboostp vdd vss spp spn gcpp gcpn gcpp gcpn vbcp ibp boostp
* vbcm sets the fixed halves of the sinks and is the refresh level of vctl
xcmfb vdd vss outp outn vcm vbcm vctl p1 p1b p2 p2b cmfb
.ends core
