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
* 25 uA tail of 20 unit fingers; long l limits its vds error against xmn0
xmn4 tail ibp vss vss sg13_hv_nmos w=40u l=4u ng=20
* 12.5 uA each near weak inversion (veff 0.08 V, gm/Id 16). There is no compensation capacitor,
* so the pmos cascode gates of the ota are the load; they doubled in width for the fast mode, and
* 2.5 times the earlier current brings the unity-gain frequency back to 68 to 107 MHz
xmn5 foldp spp tail vss sg13_hv_nmos w=8u l=0.5u ng=4
xmn6 foldn spn tail vss sg13_hv_nmos w=8u l=0.5u ng=4

* folding sources
* fixed part, 20 uA in 16 unit fingers at veff 0.25 V; with the cmfb part they give 2.5 uA more
* than the tail can steer into one side, so the output cascodes never cut off
xmp3 foldp bp vdd vdd sg13_hv_pmos w=32u l=2u ng=16
xmp4 foldn bp vdd vdd sg13_hv_pmos w=32u l=2u ng=16
* cmfb part, 7.5 uA, 1.5 times the xmp9 diode at its density (veff 0.36 V); l 1 um and the
* diode's 2.5 uA a finger keep the gate load on cmfb small, so the mirror pole stays far above
* the cm loop
xmp5 foldp cmfb vdd vdd sg13_hv_pmos w=3u l=1u ng=3
xmp6 foldn cmfb vdd vdd sg13_hv_pmos w=3u l=1u ng=3

* output cascodes
* pmos, 15 uA at veff 0.23 V, short l for a high folding pole
xmp7 gcpp cp foldp vdd sg13_hv_pmos w=7u l=0.5u ng=7
xmp8 gcpn cp foldn vdd sg13_hv_pmos w=7u l=0.5u ng=7
* nmos, 15 uA at veff 0.09 V
xmn7 gcpp cn sinkp vss sg13_hv_nmos w=7u l=0.5u ng=7
xmn8 gcpn cn sinkn vss sg13_hv_nmos w=7u l=0.5u ng=7

* sinks
* 15 uA in 12 unit fingers at veff 0.25 V
xmn9 sinkp ibp vss vss sg13_hv_nmos w=24u l=4u ng=12
xmn10 sinkn ibp vss vss sg13_hv_nmos w=24u l=4u ng=12

* cmfb
* 5 uA tails, 4 unit fingers each
xmn11 cmtailp ibp vss vss sg13_hv_nmos w=8u l=4u ng=4
xmn12 cmtailn ibp vss vss sg13_hv_nmos w=8u l=4u ng=4
* the sense gates are ports, so the level above can open the common-mode loop
* comparator pairs, 2.5 uA each near weak inversion (gm/Id 15) for cm loop gain; nmos, because the
* output level sits between 1.2 and 2.1 V over the corners
xmn13 cmdump senp cmtailp vss sg13_hv_nmos w=4u l=1u ng=2
xmn14 cmfb vbcp cmtailp vss sg13_hv_nmos w=4u l=1u ng=2
xmn15 cmdump senn cmtailn vss sg13_hv_nmos w=4u l=1u ng=2
xmn16 cmfb vbcp cmtailn vss sg13_hv_nmos w=4u l=1u ng=2
* cmfb mirror diode, 5 uA in the finger of xmp5/6
xmp9 cmfb cmfb vdd vdd sg13_hv_pmos w=2u l=1u ng=2
* load for the output-side drains, matches their vds to xmn14/16 to hold the output level error near 2 mV
xmp10 cmdump cmdump vdd vdd sg13_hv_pmos w=2u l=1u ng=2

.ends
