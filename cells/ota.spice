* notaboost main ota, folded cascode with pmos input pair
* outp rises when inp rises above inn

.subckt ota vdd vss inp inn outp outn gcnp gcnn fnp fnn gcpp gcpn spp spn vbtail vbp vbn vctl

* tail
* 260 uA, veff 0.4 V: low noise and matching, leaves 0.5 V of headroom at 3.0 V
xtail tail vbtail vdd vdd sg13_hv_pmos w=56u l=1u ng=8

* input pair
* 130 uA each at gm/Id near 10 (moderate inversion, veff about 0.1 V) for gm and low noise;
* l 0.5 um keeps cin near 0.3 pF, bulk tied to the tail to lower vth at the low supply
xinp fnn inp tail tail sg13_hv_pmos w=150u l=0.5u ng=16
xinn fnp inn tail tail sg13_hv_pmos w=150u l=0.5u ng=16

* folding sinks
* 270 uA a side at veff 0.4 V: their noise and offset fall as veff rises, and the 0.6 V folding node leaves
* 0.2 V of margin; half of each sink is steered by the cmfb through vctl
xsnp fnp vbn vss vss sg13_hv_nmos w=12u l=1u ng=2
xsnpc fnp vctl vss vss sg13_hv_nmos w=12u l=1u ng=2
xsnn fnn vbn vss vss sg13_hv_nmos w=12u l=1u ng=2
xsnnc fnn vctl vss vss sg13_hv_nmos w=12u l=1u ng=2

* nmos cascodes, gates boosted by boostn
* 140 uA at veff 0.2 V for swing down to 1.0 V; short l keeps the folding pole high
xcnp outp gcnp fnp vss sg13_hv_nmos w=24u l=0.5u ng=4
xcnn outn gcnn fnn vss sg13_hv_nmos w=24u l=0.5u ng=4

* pmos cascodes, gates boosted by boostp
* 140 uA at veff 0.2 V for swing up to 2.0 V
xcpp outp gcpp spp vdd sg13_hv_pmos w=60u l=0.5u ng=6
xcpn outn gcpn spn vdd sg13_hv_pmos w=60u l=0.5u ng=6

* top sources
* 140 uA at veff 0.4 V, same density as the tail so vbp serves both
xtpp spp vbp vdd vdd sg13_hv_pmos w=30u l=1u ng=4
xtpn spn vbp vdd vdd sg13_hv_pmos w=30u l=1u ng=4

* estimated wire loads
cwfnp fnp vss 10f
cwfnn fnn vss 10f
cwspp spp vss 10f
cwspn spn vss 10f
cwoutp outp vss 20f
cwoutn outn vss 20f
cwtail tail vss 10f

.ends ota
