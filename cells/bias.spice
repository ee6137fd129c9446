* notaboost bias generator, wide-swing cascode references fed by iref (10 uA into the iref pin)

.subckt bias vdd vss iref vbp vbcn vbcp vbcm ibn ibp fast fastb vbpf vbnf

* nmos reference
* the sink finger (5.3u) at three times its length takes 10 uA at the sinks' veff of 0.5 V. The
* references are plain diodes: with cascodes gated by vbcn and vbcp, which they bias in turn, the
* operating point of the stage failed at the cold corners.
xnr iref iref vss vss sg13_hv_nmos w=5.3u l=6u ng=1

* pmos reference
* the tail and top-source finger (16u) at three times its length, 10 uA at veff 0.5 V; its mirror
* is one nmos reference finger at the same veff
xnp pnd vbn vss vss sg13_hv_nmos w=5.3u l=6u ng=1
xpr pnd pnd vdd vdd sg13_hv_pmos w=16u l=6u ng=1

* folding-node level and nmos cascode gate
* 10 uA through rppd (0.02 % per K) holds the level near 0.58 V at tt, the middle of the window
* between sink vdsat plus 0.1 V and 0.9 V less cascode vdsat, which is the same at every corner; a
* diode at the cascodes' density sits on it, so vbcn follows their vgs with its body effect.
* The same in both modes, because the line is never switched.
xpln vbcn vbp vdd vdd sg13_hv_pmos w=16u l=6u ng=1
xncr vbcn vbcn nlev vss sg13_hv_nmos w=2.38u l=0.5u ng=1
xrn nlev vss vss rppd w=0.5u l=117u

* cascode-source level and pmos cascode gate
* 10 uA through rppd holds the pmos cascode sources near vdd - 0.56 V at tt, the middle of the
* window between top-source vdsat plus 0.1 V and the 2.0 V output plus cascode vdsat and 0.1 V at 3.0 V
xrp vdd plev vss rppd w=0.5u l=110u
xpcr vbcp vbcp plev vdd sg13_hv_pmos w=5.95u l=0.5u ng=1
xnlp vbcp vbn vss vss sg13_hv_nmos w=5.3u l=6u ng=1

* sink gate level of the ota, a replica of one tail finger and one top-source finger feeding two
* sink fingers through cascodes at the ota's densities; it finds the gate level at which the sinks
* take exactly what the pmos side gives at the folding-node level. Whole fingers are used because
* narrower or longer replicas drift against the ota over the corners.
xpmt pm vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=1
xpmp pm vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=1
xpmc cmd vbcp pm vdd sg13_hv_pmos w=35.7u l=0.5u ng=3
xnmc cmd vbcn nm vss sg13_hv_nmos w=14.3u l=0.5u ng=2
xnm nm cmd vss vss sg13_hv_nmos w=10.6u l=2u ng=2

* booster bias currents
* 10 uA sunk from boostn and sourced into boostp, cascoded for their output resistance; one
* reference finger each at veff 0.5 V, the same in both modes
xnbn nbn vbn vss vss sg13_hv_nmos w=5.3u l=6u ng=1
xnbnc ibn vbcn nbn vss sg13_hv_nmos w=2.38u l=0.5u ng=1
xpbp pbp vbp vdd vdd sg13_hv_pmos w=16u l=6u ng=1
xpbpc ibp vbcp pbp vdd sg13_hv_pmos w=5.95u l=0.5u ng=1

* reference line filter
* 36 kohm behind the diode's 25 kohm into 0.5 pF and 0.9 pF of mirror gates, about 85 ns. The
* line feeds mirrors only and is never switched, so a slow line costs nothing; it takes the
* reference and diode noise off every mirror and holds against the drain step of the fast mirror
* when the mode changes.
xrfn iref vbn vss rhigh w=0.5u l=11u
xcfn vbn vss cap_cmim w=18.26u l=18.26u

* tail and top-source line filter
* 36 kohm behind the diode's 25 kohm into 0.5 pF and about 3.6 pF of gates (26 fingers and the
* mirrors), about 250 ns. The line is never switched, so it can be this slow; it averages the kick
* that the tail node and the cascode sources give through the fingers' overlap, and the capacitor
* to vdd keeps the source-gate voltage when the supply moves with the stage's current
xrfp pnd vbp vss rhigh w=0.5u l=11u
xcfp vdd vbp cap_cmim w=18.26u l=18.26u

* sink line filter
* 36 kohm behind the replica diode's 4 kohm into 0.5 pF and 0.5 pF of fixed-half sink gates,
* about 40 ns. vbcm is also the refresh level of vctl, so the charge that the refresh capacitors
* return in every p2 must be gone well within the 119 ns phase of the 4 MS/s mode
xrfm cmd vbcm vss rhigh w=0.5u l=11u
xcfm vbcm vss cap_cmim w=18.26u l=18.26u

* fast tail and top-source line
* its own diode, three times the reference finger at three times its current, so vbpf sits at the
* level of vbp and the added fingers at the same veff of 0.5 V. There is no filter resistor: the
* 30 uA slews the line off vdd and the diode's 8 kohm settles it with the gates, so it comes within
* 5 mV of its level 200 ns (ss_cold) to 245 ns (ss_hot) after fast rises, inside one fast period.
* 60 uA brought that to 118 to 143 ns, but the noise bench then lost its sampling-phase operating
* point at ss_cold. Noise and kick on the line are common to both sides, as on vbp.
* The mirror current is steered, never switched off, so the running vbn line sees no change of
* gate charge when the mode changes; in the 2 MS/s mode it costs 30 uA of supply.
xnpf mpf vbn vss vss sg13_hv_nmos w=15.9u l=6u ng=3
* steering pair, 2u, so mpf sits near one level in both modes
xspf vbpf fast mpf vss sg13_hv_nmos w=2u l=0.45u ng=1
xdpf vdd fastb mpf vss sg13_hv_nmos w=2u l=0.45u ng=1
xprf vbpf vbpf vdd vdd sg13_hv_pmos w=48u l=6u ng=3
* held at vdd while the mode is off; about 1.5 kohm, under 10 ns with the line
xupf vbpf fast vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1

* fast sink line
* a copy of the vbcm replica fed from the fast line, so it carries current only in fast mode and
* its diode, two sink fingers at veff 0.5 V, sets the added sink fingers to the same density
xpmtf pmf vbpf vdd vdd sg13_hv_pmos w=16u l=2u ng=1
xpmpf pmf vbpf vdd vdd sg13_hv_pmos w=16u l=2u ng=1
xpmcf cmdf vbcpf pmf vdd sg13_hv_pmos w=35.7u l=0.5u ng=3
xnmcf cmdf vbcnf nmf vss sg13_hv_nmos w=14.3u l=0.5u ng=2
xnmf nmf cmdf vss vss sg13_hv_nmos w=10.6u l=2u ng=2
* The copy's cascodes take their gates through 36 kohm and 0.5 pF, about 18 ns, from vbcp and
* vbcn, because their channel charge comes and goes with the mode and kicked the running lines.
* With the gates on the lines directly vbcn moved 157 mV and nlev 115 mV at ss_hot; the local
* capacitors take the charge and return it slowly.
xrcpf vbcp vbcpf vss rhigh w=0.5u l=11u
xccpf vdd vbcpf cap_cmim w=18.26u l=18.26u
xrcnf vbcn vbcnf vss rhigh w=0.5u l=11u
xccnf vbcnf vss cap_cmim w=18.26u l=18.26u
* 7 kohm behind the diode's 4 kohm into the 0.9 pF of the 26 added sink gates, about 10 ns, so the
* added sinks follow the fast sources while both turn on; the folding nodes take any difference
* and the output common mode runs off. With the first cut's 36 kohm (11 um) the line was still 30 mV low
* one fast period after the change at ss_cold. Its noise is common to both sides.
xrfmf cmdf vbnf vss rhigh w=0.5u l=2u
* held at vss while the mode is off
xdnf vbnf fastb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

.ends bias
