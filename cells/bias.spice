* notaboost bias generator, wide-swing cascode references fed by iref (10 uA into the iref pin)

.subckt bias vdd vss iref vbp vbcn vbcp vbcm ibn ibp

* nmos reference, wide-swing cascode
* same current density as the ota sinks (veff 0.4 V), the reference of every nmos mirror
xnr nr iref vss vss sg13_hv_nmos w=0.72u l=1u ng=1
* same density as the ota nmos cascodes (veff 0.2 V), keeps nr at the folding-node level
xnrc iref vbcn nr vss sg13_hv_nmos w=1.7u l=0.5u ng=1

* pmos reference, wide-swing cascode
* 10 uA sink without cascode, so the bias cannot rest with every branch off; long l to cut its vds error
xnp pnd vbn vss vss sg13_hv_nmos w=0.72u l=1u ng=1
* same density as the ota top sources (veff 0.4 V)
xpr pr pnd vdd vdd sg13_hv_pmos w=2.1u l=1u ng=1
* same density as the ota pmos cascodes (veff 0.2 V)
xprc pnd vbcp pr vdd sg13_hv_pmos w=4.3u l=0.5u ng=1

* nmos cascode gate level
* a weak diode (veff near 0.85 V) puts the folding nodes 0.6 V above ground, one sink veff plus 0.2 V margin
xpcn vbcn vbp vdd vdd sg13_hv_pmos w=2.1u l=1u ng=1
xncd vbcn vbcn vss vss sg13_hv_nmos w=0.6u l=3u ng=1

* pmos cascode gate level
* a weak diode puts the cascode sources 0.6 V below vdd
xncp vbcp vbn vss vss sg13_hv_nmos w=0.72u l=1u ng=1
xpcd vbcp vbcp vdd vdd sg13_hv_pmos w=1u l=2u ng=1

* sink gate level of the ota, a replica of a quarter of one folded branch
* one finger each of the tail and of a top source carries a quarter of what a sink takes, and
* one sink finger with a cascode finds the gate level that sinks it at the folding-node voltage;
* whole fingers are used because narrow replicas drift against the ota by 20 % over corners
xpmt pm vbp vdd vdd sg13_hv_pmos w=7u l=1u ng=1
xpmp pm vbp vdd vdd sg13_hv_pmos w=7.5u l=1u ng=1
* cascodes at the density of the ota cascodes, so pm sits near spp and nm near the folding nodes
xpmc cmd vbcp pm vdd sg13_hv_pmos w=29u l=0.5u ng=3
xnmc cmd vbcn nm vss sg13_hv_nmos w=12u l=0.5u ng=2
xnm nm cmd vss vss sg13_hv_nmos w=6u l=1u ng=1
xrfm cmd vbcm vss rhigh w=0.5u l=11u
xcfm vbcm vss cap_cmim w=18.26u l=18.26u

* booster bias currents
* 10 uA sunk from boostn and sourced into boostp, cascoded for their output resistance
xnbn nbn vbn vss vss sg13_hv_nmos w=0.72u l=1u ng=1
xnbnc ibn vbcn nbn vss sg13_hv_nmos w=1.7u l=0.5u ng=1
xpbp pbp vbp vdd vdd sg13_hv_pmos w=2.1u l=1u ng=1
xpbpc ibp vbcp pbp vdd sg13_hv_pmos w=4.3u l=0.5u ng=1

* bias line filters
* about 30 kohm and 0.5 pF, a 10 MHz corner that keeps reference noise and clock kick off the sink and source gates
xrfn iref vbn vss rhigh w=0.5u l=11u
xcfn vbn vss cap_cmim w=18.26u l=18.26u
xrfp pnd vbp vss rhigh w=0.5u l=11u
xcfp vdd vbp cap_cmim w=18.26u l=18.26u

.ends bias
