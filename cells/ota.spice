* notaboost main ota, folded cascode with pmos input pair
* outp rises when inp rises above inn

.subckt ota vdd vss inp inn outp outn gcnp gcnn fnp fnn gcpp gcpn spp spn vbtail vbp vbn vctl
+ vbtailf vbpf vbnf

* tail
* 390 uA in 12 unit fingers (16u/2u, about 32 uA each), veff 0.5 V like the top sources, so one
* bias line and one replica finger serve both; 0.7 V of vds at 3.3 V leaves 0.35 V of margin
xtail tail vbtail vdd vdd sg13_hv_pmos w=192u l=2u ng=12
* the same 12 fingers again on the fast line, which doubles the tail at the same veff, so the
* pair's sources drop only by the pair's larger vgs (about 30 mV at 3.0 V)
xtailf tail vbtailf vdd vdd sg13_hv_pmos w=192u l=2u ng=12

* input pair
* 195 uA each at gm/Id 11 (veff 0.1 V, moderate inversion), because its gm against the sinks and
* top sources sets the noise factor; wider pairs cost sampling-phase margin through the folding pole.
* In fast mode 390 uA each at gm/Id near 9, so gm rises about 1.5 times with cin unchanged
* l 0.5 um keeps cin near 0.5 pF; bulk on the tail lowers vth at the low supply
xinp fnn inp tail tail sg13_hv_pmos w=288u l=0.5u ng=32
xinn fnp inn tail tail sg13_hv_pmos w=288u l=0.5u ng=32

* folding sinks
* 420 uA a side in 13 unit fingers (5.3u/2u), 7 on vbn and 6 steered by the cmfb through vctl;
* veff 0.5 V for low gm against the input pair (noise) and low offset, l 2 um for flicker noise;
* the 0.58 V folding level leaves them 0.1 to 0.26 V over vdsat at every corner
xsnp fnp vbn vss vss sg13_hv_nmos w=37.1u l=2u ng=7
xsnpc fnp vctl vss vss sg13_hv_nmos w=31.8u l=2u ng=6
xsnn fnn vbn vss vss sg13_hv_nmos w=37.1u l=2u ng=7
xsnnc fnn vctl vss vss sg13_hv_nmos w=31.8u l=2u ng=6
* fast mode adds 13 fingers a side on their own line; they join the fixed half, because the
* steered half must stay six fingers so that vctl keeps its gate load in both modes
xsnpf fnp vbnf vss vss sg13_hv_nmos w=68.9u l=2u ng=13
xsnnf fnn vbnf vss vss sg13_hv_nmos w=68.9u l=2u ng=13

* nmos cascodes, gates boosted by boostn
* 450 uA in fast mode at veff 0.18 V: at least 0.1 V over vdsat with the output at 1.0 V at every
* corner; twice the width of the 2 MS/s cut, so at 225 uA they sit deeper in moderate inversion.
* l 0.5 um keeps the folding pole above 700 MHz
xcnp outp gcnp fnp vss sg13_hv_nmos w=100u l=0.5u ng=16
xcnn outn gcnn fnn vss sg13_hv_nmos w=100u l=0.5u ng=16

* pmos cascodes, gates boosted by boostp
* 450 uA in fast mode at veff 0.2 V, the least that still leaves 0.1 V of margin at 2.0 V output
* and 3.0 V supply; twice the 2 MS/s width for the same reason as the nmos cascodes
xcpp outp gcpp spp vdd sg13_hv_pmos w=250u l=0.5u ng=24
xcpn outn gcpn spn vdd sg13_hv_pmos w=250u l=0.5u ng=24

* top sources
* 225 uA in 7 unit fingers, above the 195 uA a side that the pair can steer, so the nmos cascodes
* never cut off while the output slews; veff 0.5 V as the tail, l 2 um for flicker noise
xtpp spp vbp vdd vdd sg13_hv_pmos w=112u l=2u ng=7
xtpn spn vbp vdd vdd sg13_hv_pmos w=112u l=2u ng=7
* the same 7 fingers again on the fast line, 450 uA a side in fast mode
xtppf spp vbpf vdd vdd sg13_hv_pmos w=112u l=2u ng=7
xtpnf spn vbpf vdd vdd sg13_hv_pmos w=112u l=2u ng=7

.ends ota
