.subckt boostn vdd vss fnp fnn gcnp gcnn senp senn vbcn ibn

* bias
* 10 uA diode, the pmos mirror reference; veff 0.22 V for matching, the most the 0.5 V source headroom allows
xmp0 ibn ibn vdd vdd sg13_hv_pmos w=16u l=2u ng=8
* 1.25 uA, one unit finger of xmp0
xmp1 cn ibn vdd vdd sg13_hv_pmos w=2u l=2u ng=1
* cascode gate diode at the density of xmn6/7 (veff 0.13 V), stacked on xmn2 so the folding nodes sit one sink vgs up
xmn1 cn cn stack vss sg13_hv_nmos w=1u l=0.5u ng=1
* nmos mirror reference, unit finger of the sinks (veff 0.15 V)
xmn2 stack stack vss vss sg13_hv_nmos w=1u l=1u ng=1
* 1.25 uA into the pmos cascode diode
xmn3 cp stack vss vss sg13_hv_nmos w=1u l=1u ng=1
* weak diode (veff 0.55 V) that leaves 0.5 V across xmp8-11, enough for the 1.85 V output level at 3.0 V
xmp2 cp cp vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1

* input pair
* 5 uA tail, 4 unit fingers, veff 0.22 V
xmp3 tail ibn vdd vdd sg13_hv_pmos w=8u l=2u ng=4
* 2.5 uA each near weak inversion (gm/Id about 15) for gm at low current; sets the 90 MHz unity-gain frequency.
* bulk on the tail to keep vth low with the 0.6 V input level
xmp4 foldp fnp tail tail sg13_hv_pmos w=8u l=0.5u ng=2
xmp5 foldn fnn tail tail sg13_hv_pmos w=8u l=0.5u ng=2

* folding sinks
* 7.5 uA, 6 unit fingers at veff 0.15 V, kept small to hold the folding pole high
xmn4 foldp stack vss vss sg13_hv_nmos w=6u l=1u ng=6
xmn5 foldn stack vss vss sg13_hv_nmos w=6u l=1u ng=6

* output cascodes
* nmos, 5 uA at veff 0.13 V, short l for a high folding pole
xmn6 gcnp cn foldp vss sg13_hv_nmos w=4u l=0.5u ng=2
xmn7 gcnn cn foldn vss sg13_hv_nmos w=4u l=0.5u ng=2
* pmos, 5 uA at veff 0.18 V for swing toward vdd
xmp6 gcnp cp srcp vdd sg13_hv_pmos w=4u l=0.5u ng=2
xmp7 gcnn cp srcn vdd sg13_hv_pmos w=4u l=0.5u ng=2

* top sources
* fixed half, 2.5 uA, two unit fingers at veff 0.22 V
xmp8 srcp ibn vdd vdd sg13_hv_pmos w=4u l=2u ng=2
xmp9 srcn ibn vdd vdd sg13_hv_pmos w=4u l=2u ng=2
* cmfb half, 2.5 uA at veff 0.21 V; l 1 um keeps the gate load on cmfb small so the mirror pole stays far above the cm loop
xmp10 srcp cmfb vdd vdd sg13_hv_pmos w=2u l=1u ng=2
xmp11 srcn cmfb vdd vdd sg13_hv_pmos w=2u l=1u ng=2

* cmfb
* 2.5 uA tails, unit fingers of xmn2 (veff 0.15 V)
xmn8 cmtailp stack vss vss sg13_hv_nmos w=2u l=1u ng=2
xmn9 cmtailn stack vss vss sg13_hv_nmos w=2u l=1u ng=2
* the sense gates are ports, so the level above can open the common-mode loop
* comparator pairs, 1.25 uA each near weak inversion (gm/Id 15) for cm loop gain; nmos so the tails stay saturated down to a 1.45 V level
xmn10 cmdump senp cmtailp vss sg13_hv_nmos w=2u l=1u ng=1
xmn11 cmfb vbcn cmtailp vss sg13_hv_nmos w=2u l=1u ng=1
xmn12 cmdump senn cmtailn vss sg13_hv_nmos w=2u l=1u ng=1
xmn13 cmfb vbcn cmtailn vss sg13_hv_nmos w=2u l=1u ng=1
* cmfb mirror diode, same finger as xmp10/11
xmp12 cmfb cmfb vdd vdd sg13_hv_pmos w=2u l=1u ng=2
* load for the output-side drains; it matches their vds to xmn11/13, which cuts the output level error from 10 mV to 2 mV
xmp13 cmdump cmdump vdd vdd sg13_hv_pmos w=2u l=1u ng=2

* output compensation
* 18 fF a side brings the unity-gain frequency inside the main loop to about 90 MHz, midway
* in the window between the closed loop and a third of the folding pole
xcop gcnp vss cap_cmim w=3.4u l=3.4u
xcon gcnn vss cap_cmim w=3.4u l=3.4u

* estimated wire load
cwp gcnp vss 10f
cwn gcnn vss 10f
.ends
