.subckt boostp vdd vss spp spn gcpp gcpn senp senn vbcp ibp

* bias
* 10 uA diode of 8 unit fingers (2u/4u, 1.25 uA each), the nmos mirror reference, veff 0.25 V
xmn0 ibp ibp vss vss sg13_hv_nmos w=16u l=4u ng=8
* 1.25 uA into the pmos stack, one unit finger of xmn0
xmn1 cp ibp vss vss sg13_hv_nmos w=2u l=4u ng=1
* cascode gate diode at a fifth of the xmp7/8 density (veff 0.08 V), which lifts the folding
* nodes 0.07 V for cascode margin
xmp0 cp cp bp vdd sg13_hv_pmos w=3u l=0.5u ng=1
* pmos mirror reference, one unit finger (2u/2u) of the folding sources at veff 0.25 V
xmp1 bp bp vdd vdd sg13_hv_pmos w=2u l=2u ng=1
* 1.25 uA into the nmos stack
xmp2 cn bp vdd vdd sg13_hv_pmos w=2u l=2u ng=1
* nmos cascode gate level: a diode at the density of xmn7/8 on a triode device with the same gate,
* so the sinks sit at the triode drop (about 0.57 V) instead of one vgs, where the output cascodes
* kept no margin at 85 C
xmn2 cn cn stack vss sg13_hv_nmos w=1u l=0.5u ng=1
xmn3 stack cn vss vss sg13_hv_nmos w=0.5u l=11u ng=1

* input pair
* 10 uA tail of 8 unit fingers; long l limits its vds error against xmn0
xmn4 tail ibp vss vss sg13_hv_nmos w=16u l=4u ng=8
* 5 uA each at gm/Id 17 (weak inversion) for gm at low current. There is no compensation
* capacitor, so the pmos cascode gates of the ota are the load, and since they doubled in width
* for the fast mode the unity-gain frequency is 30 to 48 MHz over the corners
xmn5 foldp spp tail vss sg13_hv_nmos w=4u l=0.5u ng=2
xmn6 foldn spn tail vss sg13_hv_nmos w=4u l=0.5u ng=2

* folding sources
* fixed part, 8.75 uA in 7 unit fingers at veff 0.25 V; with the cmfb part they give 1.25 uA more
* than the tail can steer into one side, so the output cascodes never cut off
xmp3 foldp bp vdd vdd sg13_hv_pmos w=14u l=2u ng=7
xmp4 foldn bp vdd vdd sg13_hv_pmos w=14u l=2u ng=7
* cmfb part, 2.5 uA at veff 0.24 V; l 1 um keeps the gate load on cmfb small so the mirror pole stays
* far above the cm loop
xmp5 foldp cmfb vdd vdd sg13_hv_pmos w=2u l=1u ng=2
xmp6 foldn cmfb vdd vdd sg13_hv_pmos w=2u l=1u ng=2

* output cascodes
* pmos, 6.25 uA at veff 0.23 V, short l for a high folding pole
xmp7 gcpp cp foldp vdd sg13_hv_pmos w=3u l=0.5u ng=3
xmp8 gcpn cp foldn vdd sg13_hv_pmos w=3u l=0.5u ng=3
* nmos, 6.25 uA at veff 0.09 V
xmn7 gcpp cn sinkp vss sg13_hv_nmos w=3u l=0.5u ng=3
xmn8 gcpn cn sinkn vss sg13_hv_nmos w=3u l=0.5u ng=3

* sinks
* 6.25 uA in 5 unit fingers at veff 0.25 V
xmn9 sinkp ibp vss vss sg13_hv_nmos w=10u l=4u ng=5
xmn10 sinkn ibp vss vss sg13_hv_nmos w=10u l=4u ng=5

* cmfb
* 2.5 uA tails, 2 unit fingers each
xmn11 cmtailp ibp vss vss sg13_hv_nmos w=4u l=4u ng=2
xmn12 cmtailn ibp vss vss sg13_hv_nmos w=4u l=4u ng=2
* the sense gates are ports, so the level above can open the common-mode loop
* comparator pairs, 1.25 uA each near weak inversion (gm/Id 15) for cm loop gain; nmos, because the
* output level sits between 1.2 and 2.1 V over the corners
xmn13 cmdump senp cmtailp vss sg13_hv_nmos w=2u l=1u ng=1
xmn14 cmfb vbcp cmtailp vss sg13_hv_nmos w=2u l=1u ng=1
xmn15 cmdump senn cmtailn vss sg13_hv_nmos w=2u l=1u ng=1
xmn16 cmfb vbcp cmtailn vss sg13_hv_nmos w=2u l=1u ng=1
* cmfb mirror diode, same finger as xmp5/6
xmp9 cmfb cmfb vdd vdd sg13_hv_pmos w=2u l=1u ng=2
* load for the output-side drains, matches their vds to xmn14/16 to hold the output level error near 2 mV
xmp10 cmdump cmdump vdd vdd sg13_hv_pmos w=2u l=1u ng=2

.ends
