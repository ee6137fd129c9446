Design notes
============

Each failure met while the first cut was brought up at the typical corner is kept here with its
cause and its fix. Figures come from ``signoff sim signoff/notaboost.toml BENCH --corner tt`` on
the schematic, unless a note names another run.

Bias currents and output common mode
------------------------------------

The first bias generator copied 10 uA into replicas 0.9 um wide, against sink fingers of 6 um.
An operating point of the ota with the bias generator at tt showed 106 uA in each fixed half sink
instead of 135 uA, and the tail and top sources were 15 % low as well. The small replicas were
resized by simulation (0.72 um by 1 um) until the currents were right at tt, but the cmfb still
had to hold its steered sinks 30 mV above the fixed ones at tt and 71 mV at ss_cold. Since the
switched-capacitor cmfb sets vctl equal to vbcm plus the output common-mode error, the outputs
sat that far above vcm, and the dcgain bench at ss_cold failed its 50 mV window. The cause is
that the narrow replicas change their current per width against the 6 um fingers of the ota by
about 20 % between corners.

The sinks' fixed halves and the cmfb's refresh level now come from vbcm, a replica of a quarter
of one folded branch built from whole fingers: one tail finger and one top-source finger feed
one sink finger through cascodes at the ota's densities. Its gate level is the one at which the
sinks take exactly what the pmos side gives. The output common mode then sits 0.2 mV above vcm
at ss_cold (dcgain ``cm_shift_mv``), against 71 mV before. The replica costs 73 uA.

Booster common-mode loop out of reach
-------------------------------------

The booster's common-mode feedback sensed its outputs inside the cell, so a probe at the booster
ports only saw the common-mode path through the main ota, whose loop gain is below 0 dB
everywhere. loop_boostn found no crossing. The sense gates are now the ports ``senp`` and
``senn``, joined to the outputs in core.spice, and the loop benches put them on the far side of
the cut.

Booster bandwidth above its window
----------------------------------

The boosters were sized on a bench whose cascode source was grounded for AC. In the stage the
folding node follows the gate, so the load is smaller, and the crossovers came out at 133 to
140 MHz, above the 130 MHz bound. Output capacitors of 18 fF (boostn) and 31 fF (boostp) bring
them to 88 to 91 MHz with 81 degrees of margin in both phases.

Third harmonic from the adc switch
----------------------------------

With Sadc on p2, the thd bench gave -73.4 dBc and the settle bench a gain of 4.015. The output
just before p2 fell gave -108 dBc, so the error entered while the switches opened. Sxy and Sbb
open on the same edge as Sadc, and the loop's answer to their kick reached the adc capacitor
while Sadc was still closing. The samples held on the adc capacitor differed from the output by
up to 3 mV, following its cube. Sadc now opens on its own clock p2e, which falls 3 ns before p2
in the same way as p1e before p1. The thd bench gives -93.5 dBc with it. The stage and the
sampler gain the ports ``p2e`` and ``p2eb``, which the plan did not have.

Common-mode law that shorted the outputs
----------------------------------------

The plan's dc law for vctl tied two 1 GH inductors from outp and outn to a midpoint. At DC the
inductors are shorts, so they joined outp to outn and every operating point failed. The law is
now a controlled source that senses the output common mode, adds vbcm - vcm, and reaches vctl
through 1 GH, so it holds only at DC and leaves the cmfb capacitors in charge of every AC
analysis.

DC gain operating point
-----------------------

An operating point with the outputs placed at +/-1 V did not converge from a cold start (gmin and
source stepping both failed), while 0 V did. The dcgain bench now sweeps the output level from
0 V outwards, each point starting from the last, and reads the gain as the slope of the DC
transfer curve (output against input) at -1, 0 and +1 V. The node voltages are solved to
reltol 1e-7 for that, because the input moves by about a microvolt between points.

Loop bench start-up
-------------------

The loop benches hold one phase at DC and run the clocks in their own transient. With p1 first
in the transient but p2 held at DC, every clock stepped at t = 0 and the transient stopped with
a time step too small, so the transient now starts in p2, where the DC values put it.

The plan's 1 GH inductors of the dc law then still stopped the transients at clock edges at
several corners, because their companion conductance fell far below every other one in the
matrix. A 1 Gohm resistor in their place ran, but the leakage of the off switches, near a
nanoampere, outweighed it and moved vctl by 170 mV. The law now uses 1 kH, which holds the
nodes at DC, is open against Cf above 10 kHz, two decades below the lowest point of the loop
sweeps (100 kHz), and leaves the transient solvable with a 0.2 ns step limit.

Without a shunt on every node (1 Tohm), the sampling-phase operating point failed gmin stepping
and fell back on ngspice's transient method, which takes the sources' values at t = 0 and so
held p2 instead of p1. The outputs came out 170 mV low, and the bench's operating-point check
caught it. The loop benches keep the shunt.

Noise analysis aborted
----------------------

``.noise`` aborted when its reference source had no AC value. The noise bench now refers its
runs to a source of its own. The input-referred figure is built from the output noise, so the
reference does not enter it.

Noise at ff_hot
---------------

The noise bench gives 89.4 uV at ff_hot against 85 uV, and 65.7 to 81.6 uV at the other corners
(the whole ``signoff run`` of the clean-clone CI run, on the schematic). At ff_hot the four terms
are 52.3 uV (Cs), 26.1 uV (Cf), 66.4 uV (amplification phase) and 13.2 uV (sampling phase). By
hand estimate, about 25 uV of the amplification-phase term is the kT/C of the ADC capacitors
through Sadc, and the rest is the ota, whose noise factor comes out near 2.6 against the 1.8 of
the budget, since the sinks (about 1.5 mS) and top sources (about 0.75 mS) together have more
transconductance than the input pair (about 1.4 mS). No fix has been tried yet. The row stands in signoff/pending.
