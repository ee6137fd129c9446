Design notes
============

Each failure met while the first cut was brought up at the typical corner is kept here with its
cause and its fix. Figures come from ``signoff sim signoff/notaboost.toml BENCH --corner tt`` on
the schematic, unless a note names another run.

Bias currents 15 % low
----------------------

The first bias generator copied 10 uA into replicas 0.9 um wide, against sink fingers of 6 um.
An operating point of the ota with the bias generator at tt showed 106 uA in each fixed half sink
instead of 135 uA, and the vbp reference sink (1.8 um by 2 um) copied only 8.7 uA, so the tail
and top sources were 15 % low as well. Both are width and length effects of the small devices.
The nmos reference and every nmos copy of it are now 0.72 um by 1 um, sized by simulation so that
the fixed half sinks carry 137 uA at tt. The vbp reference sink stays without a cascode, so the
bias cannot rest with every branch off, and it copies 11 uA because of its larger drain voltage.
The rest of the imbalance is taken by the cmfb, whose steered halves need vctl about 30 mV above
vbn. The output common mode therefore sits about 30 mV above vcm (dcgain ``cm_shift_mv`` 29.9).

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
a time step too small. The transient now starts in p2, where the DC values put it. The bottom
plates float in p2 with only junction leakage on them, which made the operating points fall
back on ngspice's transient method, so the loop benches give every node 1 Tohm to ground.

Noise analysis aborted
----------------------

``.noise`` aborted when its reference source had no AC value. The noise bench now refers its
runs to a source of its own. The input-referred figure is built from the output noise, so the
reference does not enter it.
