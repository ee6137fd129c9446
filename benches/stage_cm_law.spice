* start from a settled common mode: the operating point holds the stage's vctl at its refresh level
* against vcm through a 1 S transconductance behind a 1 Gohm, 1 F lowpass, which stays open for the
* transient; shared by the clocked benches of the whole stage, settle and thd
ecm cmlaw 0 vol='(v(xstage.outp)+v(xstage.outn))/2+v(xstage.vbcm)-v(vcm)'
elawcm lawcm 0 cmlaw xstage.vctl 1
rlawcm lawcm slowcm 1e9
clawcm slowcm 0 1
glawcm 0 xstage.vctl slowcm 0 1
