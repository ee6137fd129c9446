.subckt boostp vdd vss spp spn gcpp gcpn senp senn vbcp ibp

* bias
* 10 uA diode of 8 unit fingers (2u/4u, 1.25 uA each), the nmos mirror reference, veff 0.25 V
xmn0 ibp ibp vss vss sg13_hv_nmos w=16u l=4u ng=8
* 1.25 uA into the pmos stack, one unit finger of xmn0
xmn1 cp ibp vss vss sg13_hv_nmos w=2u l=4u ng=1
* cascode gate diode at a fifth of the xmp7/8 density (veff 0.08 V), which lifts the folding nodes
* 0.07 V for cascode margin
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
* 20 uA tail of 16 unit fingers; long l limits its vds error against xmn0
xmn4 tail ibp vss vss sg13_hv_nmos w=32u l=4u ng=16
* 10 uA each at gm/Id 16 (veff 0.08 V, weak inversion). With no compensation capacitor the pmos
* cascode gate is the load, and the current doubled with that gate's width to hold the unity-gain
* frequency at 70 to 112 MHz over the corners in both modes. Three fingers instead of four take
* it out of deep weak inversion, which trims the top corner by about 10 %
xmn5 foldp spp tail vss sg13_hv_nmos w=6u l=0.5u ng=3
xmn6 foldn spn tail vss sg13_hv_nmos w=6u l=0.5u ng=3

* folding sources
* fixed part, 15 uA in 12 unit fingers at veff 0.25 V; with the cmfb part they give 2.5 uA more
* than the tail can steer into one side, so the output cascodes never cut off
xmp3 foldp bp vdd vdd sg13_hv_pmos w=24u l=2u ng=12
xmp4 foldn bp vdd vdd sg13_hv_pmos w=24u l=2u ng=12
* cmfb part, 7.5 uA at veff 0.24 V, three times the xmp9 diode; l 1 um keeps the gate load on cmfb
* small so the mirror pole stays far above the cm loop. With a third of the branch steered instead
* of a fifth, the held-phase operating points of the loop benches at ss_cold converge
xmp5 foldp cmfb vdd vdd sg13_hv_pmos w=6u l=1u ng=6
xmp6 foldn cmfb vdd vdd sg13_hv_pmos w=6u l=1u ng=6

* output cascodes
* pmos, 12.5 uA at veff 0.23 V, short l for a high folding pole
xmp7 gcpp cp foldp vdd sg13_hv_pmos w=6u l=0.5u ng=6
xmp8 gcpn cp foldn vdd sg13_hv_pmos w=6u l=0.5u ng=6
* nmos, 12.5 uA at veff 0.09 V
xmn7 gcpp cn sinkp vss sg13_hv_nmos w=6u l=0.5u ng=6
xmn8 gcpn cn sinkn vss sg13_hv_nmos w=6u l=0.5u ng=6

* sinks
* 12.5 uA in 10 unit fingers at veff 0.25 V
xmn9 sinkp ibp vss vss sg13_hv_nmos w=20u l=4u ng=10
xmn10 sinkn ibp vss vss sg13_hv_nmos w=20u l=4u ng=10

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
