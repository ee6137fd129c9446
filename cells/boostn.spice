.subckt boostn vdd vss fnp fnn gcnp gcnn senp senn vbcn ibn

* bias
* 10 uA diode of 4 unit fingers (2.8u/4u, 2.5 uA each), the pmos mirror reference, veff 0.47 V
xmp0 ibn ibn vdd vdd sg13_hv_pmos w=11.2u l=4u ng=4
* cascode gate level: a diode at the density of xmn6/7 on a triode device with the same gate, so
* the folding nodes sit at the triode drop (about 0.6 V) and track the cascode vgs
xmp1 cn ibn vdd vdd sg13_hv_pmos w=2.8u l=4u ng=1
xmn1 cn cn mid vss sg13_hv_nmos w=2u l=0.5u ng=1
xmn1b mid cn vss vss sg13_hv_nmos w=0.5u l=6u ng=1
* nmos mirror reference, one unit finger (2.3u/4u) of the sinks at veff 0.32 V
xmp1b stack ibn vdd vdd sg13_hv_pmos w=2.8u l=4u ng=1
xmn2 stack stack vss vss sg13_hv_nmos w=2.3u l=4u ng=1
* pmos cascode gate from a weak diode (veff 1.1 V), which leaves 0.7 V across the top sources
xmn3 cp stack vss vss sg13_hv_nmos w=2.3u l=4u ng=1
xmp2 cp cp vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1

* input pair
* 10 uA tail of 4 unit fingers
xmp3 tail ibn vdd vdd sg13_hv_pmos w=11.2u l=4u ng=4
* 5 uA each at gm/Id 15 (weak inversion) for the most gm per current, which sets the unity-gain
* frequency and, against the sinks and top sources, the booster noise; bulk on the tail for the
* 0.6 V input level
xmp4 foldp fnp tail tail sg13_hv_pmos w=16u l=0.5u ng=4
xmp5 foldn fnn tail tail sg13_hv_pmos w=16u l=0.5u ng=4

* folding sinks
* 12.5 uA in 5 unit fingers at veff 0.32 V, for low gm against the pair. They take 2.5 uA more than
* the tail can steer into one side, so the output cascodes never cut off. With exactly the tail
* current the booster had a stalled state that stopped the stage's operating point at ss_cold.
xmn4 foldp stack vss vss sg13_hv_nmos w=11.5u l=4u ng=5
xmn5 foldn stack vss vss sg13_hv_nmos w=11.5u l=4u ng=5

* output cascodes
* nmos, 7.5 uA at veff 0.08 V, short l for a high folding pole
xmn6 gcnp cn foldp vss sg13_hv_nmos w=4u l=0.5u ng=2
xmn7 gcnn cn foldn vss sg13_hv_nmos w=4u l=0.5u ng=2
* pmos, 7.5 uA at veff 0.21 V
xmp6 gcnp cp srcp vdd sg13_hv_pmos w=4u l=0.5u ng=2
xmp7 gcnn cp srcn vdd sg13_hv_pmos w=4u l=0.5u ng=2

* top sources
* fixed part, 5 uA in 2 unit fingers at veff 0.47 V for low gm (noise)
xmp8 srcp ibn vdd vdd sg13_hv_pmos w=5.6u l=4u ng=2
xmp9 srcn ibn vdd vdd sg13_hv_pmos w=5.6u l=4u ng=2
* cmfb part, 2.5 uA at veff 0.35 V; l 1 um keeps the gate load on cmfb small, because with the
* 4 um unit the mirror pole fell to 20 MHz and the common-mode margin to 28 degrees
xmp10 srcp cmfb vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xmp11 srcn cmfb vdd vdd sg13_hv_pmos w=1u l=1u ng=1

* cmfb
* 2.5 uA tails, one unit finger each
xmn8 cmtailp stack vss vss sg13_hv_nmos w=2.3u l=4u ng=1
xmn9 cmtailn stack vss vss sg13_hv_nmos w=2.3u l=4u ng=1
* the sense gates are ports, so the level above can open the common-mode loop
* comparator pairs, 1.25 uA each near weak inversion (gm/Id 15) for cm loop gain
xmn10 cmdump senp cmtailp vss sg13_hv_nmos w=2u l=1u ng=1
xmn11 cmfb vbcn cmtailp vss sg13_hv_nmos w=2u l=1u ng=1
xmn12 cmdump senn cmtailn vss sg13_hv_nmos w=2u l=1u ng=1
xmn13 cmfb vbcn cmtailn vss sg13_hv_nmos w=2u l=1u ng=1
* cmfb mirror diode, same device as xmp10/11
xmp12 cmfb cmfb vdd vdd sg13_hv_pmos w=1u l=1u ng=1
* load for the output-side drains; it matches their vds to xmn11/13 for a small output level error
xmp13 cmdump cmdump vdd vdd sg13_hv_pmos w=1u l=1u ng=1

* output compensation
* 12 fF a side with the cascode gates and their drawn wiring puts the unity-gain frequency inside
* the main loop between the closed loop and a third of the folding pole; it was 54 fF before the
* cascodes doubled in width, and 27 fF until the loop benches carried the drawn load
xcop gcnp vss cap_cmim w=2.83u l=2.83u
xcon gcnn vss cap_cmim w=2.83u l=2.83u

.ends
