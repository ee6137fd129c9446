* notaboost bias generator, wide-swing cascode references fed by iref (10 uA into the iref pin)

.subckt bias vdd vss iref vbp vbcn vbcp vbcm ibn ibp fast fastb vbpf vbnf

* nmos reference
* the sink finger (5.3u) at three times its length takes 10 uA at the sinks' veff of 0.5 V. The
* references are plain diodes: with cascodes gated by vbcn and vbcp, which they bias in turn, the
* operating point of the stage failed at the cold corners.
xnr iref iref vss vss sg13_hv_nmos w=5.3u l=6u ng=1

* pmos reference
* the tail and top-source finger (16u) at three times its length, 10 uA at veff 0.5 V
xnp pnd vbn vss vss sg13_hv_nmos w=5.3u l=6u ng=1
xpr pnd pnd vdd vdd sg13_hv_pmos w=16u l=6u ng=1

* folding-node level and nmos cascode gate
* 10 uA through rppd (0.02 % per K) holds the level near 0.58 V at tt, the middle of the window
* between sink vdsat plus 0.1 V and 0.9 V less cascode vdsat, which is the same at every corner; a
* diode at the cascodes' density sits on it, so vbcn follows their vgs with its body effect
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
xrfm cmd vbcm vss rhigh w=0.5u l=11u
xcfm vbcm vss cap_cmim w=18.26u l=18.26u

* booster bias currents
* 10 uA sunk from boostn and sourced into boostp, cascoded for their output resistance
xnbn nbn vbn vss vss sg13_hv_nmos w=5.3u l=6u ng=1
xnbnc ibn vbcn nbn vss sg13_hv_nmos w=2.38u l=0.5u ng=1
xpbp pbp vbp vdd vdd sg13_hv_pmos w=16u l=6u ng=1
xpbpc ibp vbcp pbp vdd sg13_hv_pmos w=5.95u l=0.5u ng=1

* bias line filters
* about 30 kohm and 0.5 pF, a 10 MHz corner that keeps reference noise and clock kick off the sink and source gates
xrfn iref vbn vss rhigh w=0.5u l=11u
xcfn vbn vss cap_cmim w=18.26u l=18.26u
xrfp pnd vbp vss rhigh w=0.5u l=11u
xcfp vdd vbp cap_cmim w=18.26u l=18.26u

* fast tail and top-source line
* its own diode, three times the reference finger at three times its current, so vbpf sits at the
* level of vbp with four times the conductance; the mirror current is steered, never switched off,
* so the running vbn line sees no change of gate charge when the mode changes
xnpf mpf vbn vss vss sg13_hv_nmos w=15.9u l=6u ng=3
xspf vbpf fast mpf vss sg13_hv_nmos w=2u l=0.45u ng=1
xdpf vdd fastb mpf vss sg13_hv_nmos w=2u l=0.45u ng=1
xprf vbpf vbpf vdd vdd sg13_hv_pmos w=48u l=6u ng=3
* held at vdd while the mode is off
xupf vbpf fast vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1

* fast sink line
* a copy of the vbcm replica fed from the fast line, so it carries current only in fast mode and
* its diode, two sink fingers, sets the added sink fingers to the same density
xpmtf pmf vbpf vdd vdd sg13_hv_pmos w=16u l=2u ng=1
xpmpf pmf vbpf vdd vdd sg13_hv_pmos w=16u l=2u ng=1
xpmcf cmdf vbcp pmf vdd sg13_hv_pmos w=35.7u l=0.5u ng=3
xnmcf cmdf vbcn nmf vss sg13_hv_nmos w=14.3u l=0.5u ng=2
xnmf nmf cmdf vss vss sg13_hv_nmos w=10.6u l=2u ng=2
xrfmf cmdf vbnf vss rhigh w=0.5u l=11u
* held at vss while the mode is off
xdnf vbnf fastb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

.ends bias
