.subckt boostp vdd vss spp spn gcpp gcpn senp senn vbcp ibp

* bias
* 10 uA diode, the nmos mirror reference; veff 0.22 V for matching, output side has the headroom
xmn0 ibp ibp vss vss sg13_hv_nmos w=16u l=4u ng=8
* 1.25 uA into the pmos stack, one unit finger of xmn0
xmn1 cp ibp vss vss sg13_hv_nmos w=2u l=4u ng=1
* cascode gate diode at a third of the xmp7/8 density (veff 0.14 V), which lifts the folding nodes 0.07 V for cascode margin
xmp0 cp cp bp vdd sg13_hv_pmos w=3u l=0.5u ng=1
* pmos mirror reference, unit finger of the folding sources (veff 0.22 V)
xmp1 bp bp vdd vdd sg13_hv_pmos w=2u l=2u ng=1
* 1.25 uA into the nmos stack
xmp2 cn bp vdd vdd sg13_hv_pmos w=2u l=2u ng=1
* cascode gate diode at the density of xmn7/8 (veff 0.13 V), stacked on xmn3
xmn2 cn cn stack vss sg13_hv_nmos w=1u l=0.5u ng=1
* replica of the sink finger, puts the sinks at one vgs (0.8 V) of vds
xmn3 stack stack vss vss sg13_hv_nmos w=2u l=4u ng=1

* input pair
* 7.5 uA tail, 6 unit fingers at veff 0.22 V; long l limits its vds error against xmn0
xmn4 tail ibp vss vss sg13_hv_nmos w=12u l=4u ng=6
* 3.75 uA each near weak inversion (gm/Id about 19) for gm at low current; sets the 90 MHz unity-gain frequency
xmn5 foldp spp tail vss sg13_hv_nmos w=4u l=0.5u ng=2
xmn6 foldn spn tail vss sg13_hv_nmos w=4u l=0.5u ng=2

* folding sources
* fixed part, 5 uA, 4 unit fingers at veff 0.22 V
xmp3 foldp bp vdd vdd sg13_hv_pmos w=8u l=2u ng=4
xmp4 foldn bp vdd vdd sg13_hv_pmos w=8u l=2u ng=4
* cmfb part, 2.5 uA at veff 0.21 V; l 1 um keeps the gate load on cmfb small so the mirror pole stays far above the cm loop
xmp5 foldp cmfb vdd vdd sg13_hv_pmos w=2u l=1u ng=2
xmp6 foldn cmfb vdd vdd sg13_hv_pmos w=2u l=1u ng=2

* output cascodes
* pmos, 3.75 uA at veff 0.18 V, short l for a high folding pole
xmp7 gcpp cp foldp vdd sg13_hv_pmos w=3u l=0.5u ng=3
xmp8 gcpn cp foldn vdd sg13_hv_pmos w=3u l=0.5u ng=3
* nmos, 3.75 uA at veff 0.13 V
xmn7 gcpp cn sinkp vss sg13_hv_nmos w=3u l=0.5u ng=3
xmn8 gcpn cn sinkn vss sg13_hv_nmos w=3u l=0.5u ng=3

* sinks
* 3.75 uA, 3 unit fingers at veff 0.22 V for matching and low noise
xmn9 sinkp ibp vss vss sg13_hv_nmos w=6u l=4u ng=3
xmn10 sinkn ibp vss vss sg13_hv_nmos w=6u l=4u ng=3

* cmfb
* 2.5 uA tails, 2 unit fingers at veff 0.22 V
xmn11 cmtailp ibp vss vss sg13_hv_nmos w=4u l=4u ng=2
xmn12 cmtailn ibp vss vss sg13_hv_nmos w=4u l=4u ng=2
* the sense gates are ports, so the level above can open the common-mode loop
* comparator pairs, 1.25 uA each near weak inversion (gm/Id 15) for cm loop gain; nmos so the tails stay saturated down to a 1.35 V level
xmn13 cmdump senp cmtailp vss sg13_hv_nmos w=2u l=1u ng=1
xmn14 cmfb vbcp cmtailp vss sg13_hv_nmos w=2u l=1u ng=1
xmn15 cmdump senn cmtailn vss sg13_hv_nmos w=2u l=1u ng=1
xmn16 cmfb vbcp cmtailn vss sg13_hv_nmos w=2u l=1u ng=1
* cmfb mirror diode, same finger as xmp5/6
xmp9 cmfb cmfb vdd vdd sg13_hv_pmos w=2u l=1u ng=2
* load for the output-side drains, matches their vds to xmn14/16 to hold the output level error near 2 mV
xmp10 cmdump cmdump vdd vdd sg13_hv_pmos w=2u l=1u ng=2

* output compensation
* 31 fF a side brings the unity-gain frequency inside the main loop to about 90 MHz, midway
* in the window between the closed loop and a third of the folding pole
xcop gcpp vss cap_cmim w=4.55u l=4.55u
xcon gcpn vss cap_cmim w=4.55u l=4.55u

* estimated wire load
cwp gcpp vss 10f
cwn gcpn vss 10f
.ends
