* shared fixture of the benches that hold one phase at dc: sources, clocks and the dc law of the
* capacitive-only nodes; the including bench instantiates xstage with the nodes outp, outn, vbcm,
* yap, yan and vca brought out, and its sampler as xsampler
.param vicm=1.5 hold1=0 vbottom=1.5

* the bottom plates float in p2 with only junction leakage on them, and without a shunt the
* sampling-phase operating point falls back on ngspice's transient method, which holds p2 instead;
* 1 Gohm, because with 10 Gohm four of the sixty held-phase runs at the cold corners fell back
* as well; it is noiseless and far above every node's impedance at the loop crossovers
.option method=gear rshunt=1e9

.include mode_pin.spice
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
iref vdd iref 10u
vvcm svcm 0 1.5
rvcm svcm vcm 10
vvinp svinp 0 {vicm}
vvinn svinn 0 {vicm}
rinp svinp vinp 1k
rinn svinn vinn 1k

* clocks run in the transient, amplification phase first so that they start where the dc
* values put them, and hold one phase (hold1 = 1 for the sampling phase) at dc
vp1 sp1 0 dc {vdd*hold1} pulse(0 {vdd} 250n 1n 1n 243n 500n)
vp1b sp1b 0 dc {vdd*(1-hold1)} pulse({vdd} 0 250n 1n 1n 243n 500n)
vp1e sp1e 0 dc {vdd*hold1} pulse(0 {vdd} 250n 1n 1n 240n 500n)
vp1eb sp1eb 0 dc {vdd*(1-hold1)} pulse({vdd} 0 250n 1n 1n 240n 500n)
vp2 sp2 0 dc {vdd*(1-hold1)} pulse({vdd} 0 244n 1n 1n 255n 500n)
vp2b sp2b 0 dc {vdd*hold1} pulse(0 {vdd} 244n 1n 1n 255n 500n)
vp2e sp2e 0 dc {vdd*(1-hold1)} pulse({vdd} 0 241n 1n 1n 258n 500n)
vp2eb sp2eb 0 dc {vdd*hold1} pulse(0 {vdd} 241n 1n 1n 258n 500n)
rp1 sp1 p1 100
rp1b sp1b p1b 100
rp1e sp1e p1e 100
rp1eb sp1eb p1eb 100
rp2 sp2 p2 100
rp2b sp2b p2b 100
rp2e sp2e p2e 100
rp2eb sp2eb p2eb 100

xcadcp adcp 0 cap_cmim w=25.82u l=25.82u
xcadcn adcn 0 cap_cmim w=25.82u l=25.82u

* dc law of the capacitive-only nodes: cf shorted at dc, and vctl at its refresh level against vcm.
* Each law is a 1 S transconductance fed through a 1 ohm, 1 GF lowpass, so it holds at dc and is
* open in every small-signal run and in the transient. Inductors in its place stopped the
* operating point at the cold corners, and a 1 Gohm, 1 F lowpass left held-phase operating points
* failing at ff_cold and fs_cold, where the 1 ohm one converged at every corner and crossing.
* the outputs and summing nodes are seeded at vcm, because a cold operating point can settle on
* a state with the outputs 200 mV low in the sampling phase
.nodeset v(outp)=1.5 v(outn)=1.5 v(yap)=1.5 v(yan)=1.5 v(ybp)=1.5 v(ybn)=1.5
ecm cmlaw 0 vol='(v(outp)+v(outn))/2+v(vbcm)-v(vcm)'
elawcfp lawcfp 0 outp yap 1
elawcfn lawcfn 0 outn yan 1
elawcm lawcm 0 cmlaw vca 1
rlawcfp lawcfp slowcfp 1 noisy=0
rlawcfn lawcfn slowcfn 1 noisy=0
rlawcm lawcm slowcm 1 noisy=0
clawcfp slowcfp 0 1e9
clawcfn slowcfn 0 1e9
clawcm slowcm 0 1e9
glawcfp 0 yap slowcfp 0 1
glawcfn 0 yan slowcfn 0 1
glawcm 0 vca slowcm 0 1

* the bottom plates of cs float in the amplification phase, joined by sbb, and settle where the
* channel charge of the switches around them leaves them, 70 to 160 mV above the input common mode
* that they sampled; the including deck sets vbottom to that level from its own transient. Without
* a law the node shunt pulls them to 0 V, and sbb, which sits inside the amplification loop, is
* then held with its pmos off. In the sampling phase sin drives them and the law is off.
elawbp lawbp 0 vol='vbottom-v(xstage.xsampler.bp)'
elawbn lawbn 0 vol='vbottom-v(xstage.xsampler.bn)'
rlawbp lawbp slowbp 1 noisy=0
rlawbn lawbn slowbn 1 noisy=0
clawbp slowbp 0 1e9
clawbn slowbn 0 1e9
glawbp 0 xstage.xsampler.bp slowbp 0 {1-hold1}
glawbn 0 xstage.xsampler.bn slowbn 0 {1-hold1}
