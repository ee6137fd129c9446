notaboost dcgain: open-loop gain of the core at -1, 0 and +1 V differential output
.include ../cells/bias.spice
.option method=gear

vsup vsupply 0 {vdd}
rsup vsupply vdd 1
iref vdd iref 10u
vvcm vcm 0 1.5

* clocks held in the amplification phase
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

xbias vdd 0 iref vbp vbcn vbcp vbcm ibn ibp bias
xota vdd 0 inp inn outp outn gcnp gcnn fnp fnn gcpp gcpn spp spn vbp vbp vbcm vctl ota
xboostn vdd 0 fnp fnn gcnp gcnn gcnp gcnn vbcn ibn boostn
xboostp vdd 0 spp spn gcpp gcpn gcpp gcpn vbcp ibp boostp
xcmfb vdd 0 outp outn vcm vbcm vctl p1 p1b p2 p2b cmfb

* dc law: the outputs follow vset through unity feedback, and vctl sits at its refresh level against vcm
* vset only rises, and direction = -1 takes the outputs negative
.param direction=1
vset vset 0 0
evodp outp fbp vset 0 {direction/2}
evodn fbn outn vset 0 {direction/2}
rfbp fbp inn 1
rfbn fbn inp 1
ecm vctl 0 vol='(v(outp)+v(outn))/2+v(vbcm)-v(vcm)'

* the gain is read from the dc transfer curve as dvout/dvin, which needs
* node voltages far below a microvolt
.option reltol=1e-7 vntol=1e-10 abstol=1e-14

.control
dc vset 0 1.05 0.05
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let vcmo = (v(outp) + v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata dcgain_up.dat vout vin vcmo
alterparam direction = -1
reset
dc vset 0 1.05 0.05
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let vcmo = (v(outp) + v(outn))/2
wrdata dcgain_down.dat vout vin vcmo
.endc
.end
