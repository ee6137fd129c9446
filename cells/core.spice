* notaboost core: main ota, both boosters and the switched-capacitor cmfb

.subckt core vdd vss inp inn outp outn vcm vbn vbp vbcn vbcp ibn ibp p1 p1b p2 p2b
xota vdd vss inp inn outp outn gcnp gcnn fnp fnn gcpp gcpn spp spn vbp vbp vbn vctl ota
xboostn vdd vss fnp fnn gcnp gcnn gcnp gcnn vbcn ibn boostn
xboostp vdd vss spp spn gcpp gcpn gcpp gcpn vbcp ibp boostp
* vbn is also the refresh level of vctl
xcmfb vdd vss outp outn vcm vbn vctl p1 p1b p2 p2b cmfb
.ends core
