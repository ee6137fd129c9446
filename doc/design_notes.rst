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
transfer curve (output against input) at -1, 0 and +1 V.

The input moves by about 40 nV between sweep points at 120 dB, yet the deck was solved with the
configuration's reltol of 1e-4 and the default vntol of 1 uV, so the figures were not shown to be
measurements. The deck now sets reltol 1e-5 and vntol 1 nV. On the schematic (``signoff sim ...
dcgain --schematic``) the worst gain read 129.12 dB at tt and 123.36 dB at ff_cold with the loose
tolerances, 129.41 and 123.75 dB with reltol 1e-6 and vntol 0.1 nV, 129.40 and 123.75 dB with the
deck's reltol 1e-5, and 123.75 dB again at ff_cold with reltol 1e-7 and vntol 1 pV, where tt then
lost its operating point. reltol 1e-6 also lost the extracted core's operating point at ss_hot in
signoff/core.toml. The deck's figures are converged to 0.01 dB, and the loose ones were within
0.4 dB of them.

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

The first cut's noise bench gave 89.4 uV at ff_hot against 85 uV (the clean-clone CI run of commit
87483f9, on the schematic). A per-device breakdown of its amplification-phase .noise, integrated
from the device spectra of the same run, put the sinks first (36 uV input-referred, half of it
flicker noise), then the input pair (30 uV), the ADC capacitor's kT/C through Sadc (22 uV), boostn
(17 uV, because its sinks ran at an effective voltage of 0.15 V and gave it a noise factor near
4.3), the top sources (22 uV), Sxy (11 uV) and Sbb (8 uV). The kT/C terms of Cs and Cf and the ADC
capacitor are fixed by the specification, so the rest had to fall by a third.

The fixes are all in the circuit. The ota runs at 1.5 times the current with the same effective
voltages, and Cx grows from 0.5 to 2.0 pF with Cc from 0.15 to 0.3 pF, which divides the ota's
share of the sampled noise by the larger load at the same settling speed. The sinks and top
sources move to L = 2 um for their flicker noise, the input pair widens to 288 um for gm/Id 11, the
boosters get sinks and top sources at effective voltages of 0.3 to 0.5 V and twice the input
current, and Sxy and Sbb are four times wider. The noise bench now gives 68.7 uV at tt and 79.8
uV at ff_hot (schematic, scratch runs of the noise bench on the cells of commit 85fc674). The cost
is 0.26 mA of supply current (1.03 mA at tt); the larger current pays for the larger load, so the
fitted settling time constant is 11.8 ns at tt and 15.4 ns at ss_hot.

Cascode levels that did not track temperature
---------------------------------------------

The first cut took vbcn and vbcp from weak diodes, whose gate-source voltage rises much faster
with temperature than that of the cascodes. At 85 C the folding nodes sat 0.17 V too high and the
pmos cascode sources 0.17 V too low, so the main cascodes were in triode at +/-1 V output. A sweep
of the allowed window over the five corners showed that its middle stays at 0.58 V for the
folding nodes and near vdd - 0.58 V for the cascode sources, because the lower edge (sink vdsat
plus 0.1 V) and the upper edge (0.9 V less cascode vdsat) move together. The bias generator now
sets both levels from 10 uA through rppd, whose 0.017 % per K keeps them still, with a diode at
the cascodes' density stacked on each drop, so vbcn and vbcp carry the cascodes' own vgs and body
effect. The rppd spread of 10 % then used up the 0.11 V window on the pmos side at 3.0 V, so the
pmos cascodes were widened by 40 % and the top-source and tail fingers by 23 %, which left at
least 0.1 V on both sides of the window at every corner and crossing. The headroom bench prints the least
vds - vdsat of each group at -1, 0 and +1 V output, and its own row holds the cascodes, the booster
output devices and the booster tails to 100 mV.

The booster output levels had the same fault. boostp put its sinks one vgs above ground, which
left its nmos output cascodes with no margin at 85 C. Both boosters now take their nmos cascode
gate from a diode at the output cascodes' density on a triode device with the same gate, which
holds their folding nodes near 0.6 V.

Booster that stalled the operating point
----------------------------------------

The first lower-noise boostn had its sinks carry exactly the tail current plus the output branch,
so that the tail steered into one side equalled that side's sink current. With the output cascode
then off, the booster's folding node has no defined voltage, and the operating point of the whole
stage failed at ss_cold in every bench. The sinks now take 2.5 uA more than the tail can steer
(12.5 against 10 uA), and boostp's folding sources 1.25 uA more; the failure went away at every
corner. The same margin keeps the main ota's nmos cascodes on while the output slews (top sources
225 uA against 195 uA a side from the pair).

Booster common-mode margin
--------------------------

With the cmfb half of boostn's top sources on the 2.8u/4u unit finger, the gate load on its cmfb
node put the mirror pole at about 20 MHz, and loop_boostn gave 28 degrees of common-mode margin at
tt. Those three devices are now 1u/1u, and the margin is 74 degrees.

References cascoded by the levels they set
------------------------------------------

The nmos and pmos references of the bias generator were cascoded by vbcn and vbcp, which the
generator derives from those same references. That loop made the stage's operating point fail at
the cold corners, and it held with the bias voltages replaced by ideal sources. The references
are now plain diodes. The mirrors they feed carry bias currents only, and the sinks of the ota
take their gate level from the whole-finger replica, so the few percent of channel-length error
does not reach the folding branch.

Replica drawn at three times the length
---------------------------------------

A vbcm replica built from tail, top-source and sink fingers at three times their length (to save
40 uA) left the outputs 110 to 160 mV above vcm, because the long devices carry less than a third of
the short fingers' current at the same gate voltage. The replica is back to whole fingers, one
tail finger and one top-source finger feeding two sink fingers (64 uA).

Operating points of the loop and noise benches
----------------------------------------------

With the new core the held-phase operating points failed at several corners, and ngspice then fell
back on its transient method, which returned states with the outputs at 0.2 V or with the clocks in
the other phase. The cause was the inductors of the dc law, because an inductor from the law's
source to vctl stopped Newton at several corners while a 0 V source in its place converged
everywhere. Every law is now a 1 S transconductance fed through a 1 Gohm, 1 F lowpass, which holds
at dc, is open in every small-signal run, and stays constant over the 5 us transient, so the
1 kH and 1 GH values are gone. The node shunt is 10 Gohm instead of 1 Tohm, because with 1 Tohm the
sampling-phase operating point still fell back at five of the eleven corners and crossings tried.
With both changes all 22 held-phase operating points converged directly. The loop benches print a
line before their held-phase operating points, and the post script fails if ngspice fell back on
its transient method after it.

That count held for the runs of that day only. The crossings run of commit 48d1b9d found the
held-phase operating points of loop_amp, loop_boostn and loop_cm at fs_cold failing, source
stepping included, and a scratch run of loop_amp at ff_cold had found the outputs at 0.05 V and
vctl at 4.2 V after a fall-back. A relative tolerance of 1e-3 mended one corner and broke another,
and larger gmin or source step counts mended single cases only. The cause lay in the law: single
operating points of the held loop_amp deck at fs_cold converged directly without the laws, and with them
only where the law's lowpass was rebuilt from 1 ohm and 1 GF instead of 1 Gohm and 1 F, the same
time constant with a resistor that no node shunt comes near. With that lowpass, scratch runs of
the six held-phase decks (the five loop benches and noise, on the decks that ``signoff sim`` wrote,
with the configuration's reltol of 1e-4) at the eleven corners and crossings converged in all 66
held-phase runs without a fall-back, each within 3.2 mV of its transient.

The noise bench had used that fixture with the stage opened at every loop, so its figures were the
schematic's. It now instantiates the core whole, with only the main loop cut between the sampler's
summing nodes and the core's inputs, which lie outside the core, so signoff gives it the core's
extraction. On the extraction the ota's input capacitance that the bench measures in the sampling
phase is 0.39 pF against 0.49 pF for the schematic core in the same deck; the cause was not found
(one input finger alone has the same gate capacitance with the extracted diffusion areas as with
the kit's defaults), and the sampling-phase term it scales is 10 of the 67 uV, so the schematic's
value would add 0.8 uV at tt. The noise is 66.9 uV at tt and 77.4 uV at the worst corner, ff_hot
(the same scratch runs, on the extraction of the layout script's core).

Gain and headroom benches near 0 V
----------------------------------

Single operating points with the outputs placed near 0 V failed at ss_cold and fs_cold in every form
of the dc law tried, while +/-0.1 V and beyond converged and a dc sweep passed smoothly through 0 V.
The dcgain and headroom benches therefore sweep the output level from -1.05 V up. The first point
also needed the 10 Gohm node shunt at the cold corners. In the dcgain bench that shunt loads the
outputs, so its gain is a lower bound, 2 to 6 dB below the unloaded gain (127.2 against 129.8 dB at
tt, 133.6 against 139.8 dB at 0 V), which the specification's 86 dB leaves far behind.

The headroom bench instantiates the ota, the boosters and the cmfb one by one, because the extracted
core that every other stage bench uses renumbers its devices and splits their fingers.

Settle bench common mode
------------------------

The settle bench started vctl from an .ic of 1.1 V, which in the new core is a few millivolts from
the level the sinks need, so the outputs began at the rail and the switched-capacitor cmfb pulled
them in by about a third per period: at tt the long phase still had its common mode at 1.74 V, and
the settling error 200 ns into it was forty times that of a settled stage. The operating point now
holds vctl at its refresh level against vcm through the same lowpass law as the loop benches, which
the transient then leaves constant, so the stage starts settled. The bench prints the long phase's
common-mode error against the level of the period before it and fails beyond 10 mV; at ss_hot a
run whose operating point did not hold the law started at 1.71 V, gave 10.9 mV and failed. The
settle and thd benches use a 100 Gohm node shunt for that operating point, because with 1 Tohm it
failed at ff_cold in two of five mismatch samples. With the settled start, thd needs 6 periods of
warm-up instead of 20.

Switch resistance in series with Cs
-----------------------------------

The closed loop of the first cut was slower than its loop gain's crossover predicted, because
the resistance of Sxy and Sbb adds R Cs to the time constant. Runs of the settle, loop_amp and noise
benches on the schematic, with the cells of commit 85fc674 and Sxy and Sbb at the first cut's
10 um and at the present 40 um, gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sxy, Sbb
     - loop_amp crossover
     - 1/(2 pi fc)
     - settle tau_ns
     - error at 150 ns
     - noise
   * - tt
     - 10 um
     - 14.88 MHz
     - 10.7 ns
     - 12.49 ns
     - 0.0010 %
     - 69.3 uV
   * - tt
     - 40 um
     - 14.53 MHz
     - 11.0 ns
     - 11.80 ns
     - 0.0007 %
     - 68.8 uV
   * - ss_hot
     - 10 um
     - 12.28 MHz
     - 13.0 ns
     - 17.24 ns
     - 0.0258 %
     - 72.0 uV
   * - ss_hot
     - 40 um
     - 11.80 MHz
     - 13.5 ns
     - 15.36 ns
     - 0.0085 %
     - 71.1 uV

At ss_hot the excess over 1/(2 pi fc) falls from 4.3 to 1.9 ns with the wider switches, in line
with R Cs from their on-resistance there (Sxy alone is 160 ohm at 40 um and about 640 ohm at
10 um, at 1.5 V). The wider Sxy adds about
40 fF to each summing node, and its charge injection, taken while the node is a virtual ground,
is the same at every input level. The settle bench prints tau_ns, the time constant fitted where
the error lies between 1 % and 0.001 % of the step.

Distortion from the ADC switch away from tt
-------------------------------------------

With the larger output load the thd bench gave -74.8 dBc at ff_cold and -78.8 dBc at ff_hot while
the output itself, read before Sadc opened, stayed at -103 dBc. The half-size dummies cancel the
opening kick of Sadc only where the channel charge splits evenly, and that split now moves with
the corner: at ff_cold a quarter-size dummy was best, at tt a half-size one. Sadc and its dummies
are now half the first cut's size (2.8 kohm worst case, 2.8 ns with the ADC capacitor), which
halves the kick everywhere: -85.5 dBc at ff_cold and -114 dBc at tt.

Layout builds that broke each other
-----------------------------------

The clean-clone CI run of commit afd19e6 ended in SIGNOFF FAIL on its faults check: the build of the
stuck-booster fault (``make layout`` in a copy of the project) stopped in the import of the kit's
PCell library, which writes fixed names such as ``ptap1_code_pre.py`` into the temporary folder and
deletes them, while the crossed-booster fault's build ran the same import at the same time. Every
spec row of that run was met. layout/core.py now gives the library a temporary folder of its own
for each run, and four layouts drawn at once came out identical to one drawn alone.

Model of the amplification phase
--------------------------------

notaboost/model.py writes one side of the stage in its amplification phase as node equations:
Cs behind the resistance of Sxy in series with half of Sbb, the summing node with the core's input
capacitance and the sampler's parasitics, the output node with its load and the ADC capacitor
behind Sadc, a transconductor that saturates at the output current of full input overdrive, the
second pole after it, the open-loop gain against output level as its static input, and a
conductance branch for each booster doublet. Every phase starts from the sampled charge on Cs,
the output and summing node at the common mode after the reset, and the ADC capacitor at the
previous sample. The equations are integrated with Gear's second-order formula at 0.1 ns steps,
for all 4096 samples of a record at once.

benches/model.py is a command bench. At each corner it simulates, through the corner's header and
netlist, the blocks that set the parameters, then runs the model and the transistors' own settle
bench:

.. list-table::
   :header-rows: 1

   * - Run
     - Parameters
   * - model_core.spice, the extracted core with the bias generator, amplification phase held,
       inputs and outputs driven
     - transconductance (at 100 kHz), second pole (where its phase reaches -45 degrees), input
       and output capacitance (at 1 MHz), output current at 1 V differential overdrive
   * - model_sampler.spice, the sampler with every neighbouring node driven
     - Cs of each side (the current into vcm with one input driven in the sampling phase), Cf of
       each side, summing-node and output parasitics, the series resistance of Sxy and Sbb (from
       the real part of the summing-node admittance at 10 MHz), the resistance of Sadc, the
       capacitor unit that stands for the ADC capacitor
   * - dcgain.sp
     - open-loop gain at -1, -0.5, 0, 0.5 and 1 V differential output
   * - loop_boostn.sp, loop_boostp.sp
     - each booster's crossover and low-frequency loop gain in the amplification phase
   * - noise.sp
     - the four input-referred noise terms
   * - settle.sp
     - the transistors' settling time, for agree_pct

The model gives its settling time to 0.025 % for the settle bench's step and the dynamic range of
a 4096-point record of a full-scale tone (449 cycles) with a seeded noise record of the noise
terms' total, with the tone and its harmonics 2 to 9 left out of the noise.

Sampling capacitor read with its bottom-plate parasitics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sampler run read Cs from the input admittance in the sampling phase and found 4.204 pF
at tt, 4.7 % above four units, because the junctions of Sin and Sbb and the wire load on the
bottom plates were counted as well. That charge never reaches the summing node. Cs is now read as
the current into vcm through Stop while one input is driven: 4.0166 pF, exactly four units of
1.0041 pF.

Doublet read from the booster loops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A fit of the core's output admittance to a capacitance, a conductance and one doublet term
g s/(s + wz) failed, because the real part of that admittance turns negative between 1 and
160 MHz (-5.1 uS at 100 MHz at tt), where the booster loops' excess phase shows. Each doublet's
zero is now taken at its booster loop's crossover in the amplification phase (95.1 and 92.1 MHz
at tt), and its conductance as the boosted output conductance gm/A0 times one plus that booster's
loop gain at 1 kHz (1.59 and 1.03 uS at tt). That credits each booster with the whole output
conductance, so the tail is an upper bound. It is below 0.4 % of the step and decays with a
time constant of 1.7 ns, so it is gone long before 100 ns.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt (``signoff sim signoff/notaboost.toml model --corner tt``) the model settles to 0.025 % in
99.79 ns against the transistors' 101.51 ns, 1.7 % apart, and the time constant fitted to its
waveform between 1 % and 0.001 % of the step is 11.2 ns against 11.8 ns. The single-pole
estimate that the model prints as tau_ns, CLeff/(beta gm) plus R Cs with the ADC capacitor in
CLeff, is 11.2 ns as well. In the first nanoseconds the model runs ahead (-0.51 V against
-0.66 V at 1 ns, -0.30 V against -0.38 V at 2 ns), since its switches close at once where the
bench's clocks ramp over 1 ns, and from 10 ns on the two waveforms lie within 1 % of the step. Its dynamic range is 68.44 dB at tt and 67.17 dB at ff_hot, the
corner with the most noise.

Planted faults of the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first planted fault for the model left one Cs unit of the n side on a net of its own. The
model followed the transistors: its Cs became 3.51 pF and its gain 3.5, and at tt it settled in
89.13 ns against the transistors' 92.45 ns, 3.6 % apart, so the agreement row did not catch it.
The model is of one side of a symmetric stage and cannot hold for one whose sides differ, so the
model bench now measures Cs and Cf on both sides and stops when they differ by more than 1 %.
Under tests/faults/sampler_cs_open.patch it stops with 28.6 %. The clean-clone CI run of commit
6133241 then ended in SIGNOFF FAIL on its faults check, with all 20 spec rows met, because signoff
counts a fault as caught only where the row's value misses its limit, and a bench that stops
gives no value. A model of both sides, which was not built, is expected to follow the transistors
at least as closely as the first one did, because the differential output settles as the mean of
the two sides, so the agreement row is not expected to catch this slip with any faithful model. The case stays planted and is listed in
signoff/pending as a miss.

The fault that the agreement row catches is tests/faults/sadc_nmos_open.patch, which leaves the
NMOS halves of both ADC switches unconnected on their output side. The model reads the switch
resistance at the 1.5 V common mode, where the PMOS alone gives 8.05 kohm against 1.24 kohm, and
its settling time grows from 99.8 to 131.0 ns. On the transistors the n side ends a positive
full-scale step at 1.0 V, where the PMOS hardly conducts, and the step enters the 0.025 % band of
its final value only at 1979.8 ns, so agree_pct reads 93.4 % at tt (``signoff sim signoff/notaboost.toml
model --corner tt`` with the patch applied by hand, the working copy restored afterwards).

Mode pin of the start-up bench
------------------------------

The first startup_fast run (``signoff sim ... startup_fast --corner tt --schematic``) left the
output common mode 383 mV above vcm, and the bench reported the stage as not working. The fast sink
line vbnf sat at 0.05 V while its replica's diode node stood at 0.99 V, because the pull-down that
holds vbnf at vss in the 2 MS/s mode was on. The deck drove fastb from ``v(vsupply)*{1-fast}``, and
a behavioural source takes the braced parameter in as bare text, so it read ``v(vsupply)*1-fast``
and fastb stood at vdd - 1 V in fast mode. The 2 MS/s deck was right only because fast = 0 there.
Both decks now write ``v(vsupply)*(1-{fast})``, and the output common mode of startup_fast is 2.5 mV
from vcm at its 80th sample.

Input capacitance of the extracted core
---------------------------------------

The noise bench measured the ota's input capacitance as 0.39 pF on the extracted core against
0.49 pF on the schematic. The extracted netlist (``signoff extract signoff/core.toml core`` on the
landed layout of commit 037089e) gives every device ``pre_layout=0``, and the kit's PSP parameters
use that switch to shorten the gate overlap of the HV pmos (``lov`` from 34.7 nm to 10.7 nm) and to
drop its fringe term, because a full parasitic extraction is meant to add the gate-to-contact and
gate-to-diffusion coupling instead. The capacitance-only extraction adds the wiring, not that
coupling. One input finger (9u/0.5u, biased as in the sampling phase, ac at 1 MHz) reads 16.4 fF
with the kit's default and 11.4 fF with ``pre_layout=0``, a ratio of 0.70, and 32 such fingers a
side account for the whole difference. Every extracted device therefore carries less overlap
capacitance than its schematic, so the extracted figures lean to the fast side. The schematic
runs carry the kit's estimate, and every row that was run on both views is met on both.

Drawn capacitance in the loop benches
-------------------------------------

The loop benches reach inside the core, so they wire the stage from the blocks' schematics and
never saw the drawn core. They now include benches/core_wires.spice, which core_wires.py types out
from the core's extraction (``make wires``): every extracted capacitor is placed between the same
nets of the open stage, a cut net on the side of the block that drives it, and the blocks' inner
nets (x1_n in the extraction) by their hierarchical names (x1.n), which ngspice joins to the
flattened inner node. signoff holds the committed copy equal to one typed out from the layout of
the same run. On the layout of commit b70e5f6 with the boosters of that commit,
``signoff sim ... loop_boostn --corner tt`` gave a crossover of 71.9 MHz and a common-mode crossover
of 21.1 MHz without the wires, and 54.6 and 17.0 MHz with them, so the drawn load on the booster
outputs and its common-mode node is a quarter of what they drive, as the review expected.

Boosters after the cascodes doubled
-----------------------------------

The fast mode doubles the width of the main cascodes, whose gates load the boosters. On the
schematic without drawn wiring, boostp (no compensation capacitor) fell from 71.9 to 40.3 MHz at
ss_hot and boostn to 60.4 MHz. With the drawn capacitance of the core on the loop benches, boostp
crosses at 30.7 MHz at ss_hot and 47.9 MHz at ff_cold, and boostn at 54.6 MHz at tt with its 54 fF
capacitors. boostn's compensation is now 12 fF, which a capacitor changes without touching the
operating point, and it crosses at 62.6 MHz at ss_hot and 85.4 MHz at ff_cold.

Three resized boostp cuts were tried with the drawn load (``signoff sim ... loop_boostp``, on the
schematic with the drawn capacitance):

1. The current doubled by finger ratios, a third of the folding current steered by its
   common-mode loop. It crossed at 55.0 MHz at ss_hot and 85.7 MHz at ff_cold, with 45.2 degrees
   of common-mode margin at ff_cold against 45. Its held operating points had converged at every
   corner with the first cut of the fast bias lines, and failed at ss_cold in loop_boostn once the
   bias generator's lines were sized.
2. 2.5 times the current with common-mode tails of twice the current and a mirror ratio of 1.5.
   It crossed at 62.9 and 97.9 MHz with 67.6 and 65.3 degrees of common-mode margin, and loop_boostn
   at ss_cold fell back on ngspice's transient operating point.
3. Cut 1 with the common-mode mirror at half the width and half the length, to raise its pole.
   It reached 59.1 and 56.3 degrees of common-mode margin, and five of the held-phase decks failed
   at ss_cold.

Cut 2 was rebuilt and screened again after the held-phase fixture got its 1 Gohm shunt
(commit 5082b56, ``signoff sim`` at the five corners, loop benches on the schematic with the drawn
capacitance of the landed core, noise, dcgain and settle with ``--schematic`` because the core was
not redrawn). Its tail is 25 uA in 20 unit fingers, each input device 12.5 uA in 8u/0.5u at gm/Id
16, each folding source 20 uA fixed and 7.5 uA steered, and each comparator pair 4u/1u on a 5 uA
tail. It crosses at 67.65 to 106.8 MHz in both modes (ff_hot and ff_cold), with at least 72.5
degrees of margin and 58.5 degrees in the common-mode loop. On the schematic it meets the DC gain
(120.4 dB at ff_cold in the fast mode), headroom (115.6 mV at ss_hot, set by the main cascodes),
settling (0.0036 % at 115 ns at ss_hot in the fast mode) and supply current (1.097 mA, and
1.995 mA in the fast mode, at tt). Three held-phase runs failed at ss_cold in the 2 MS/s mode, all
in the amplification phase (loop_boostn, loop_cm and noise), and loop_boostn_fast at ff_cold
stopped because the bottom plates still stepped 0.22 mV a period at the end of the check
transient. The earlier cut 2 had more common-mode margin (65.3 degrees at ff_cold). Its
comparator pair was not recorded, and with 2u/1u pairs the rebuilt cut reaches 66.8 degrees at
ss_cold.

boostp therefore keeps the cut of the landed 2 MS/s stage. It crosses below the 60 MHz that the
plan set as the booster window's floor, but above the closed-loop bandwidth (about 15 MHz in the
fast mode at ss_hot) and far below the folding pole, so its doublet settles faster than the main
loop, and its margins are 77 to 80 degrees in both loops. The window stays listed as not met in
signoff/pending.

Held operating points at the cold corners
-----------------------------------------

Even with the landed boostp, a screen of the six held-phase decks (the five loop benches and noise,
both modes, five corners, ``signoff sim`` on the commit after the boosters settled) left four of
the 60 runs on ngspice's transient operating point: loop_cm, noise and noise_fast at ss_cold and
noise at ff_cold, with the outputs found at 0.04 to 0.97 V. A scratch copy of the loop_amp deck at
ss_cold showed how fragile the solve is: two ``op`` commands in a row converge the first time and
fall back the second, while ``op`` after a ``reset`` converges every time. Running every analysis on
a reset circuit, with the held phases before the transient, moved the failures to other decks, and
so did wider gmin and source step counts, a larger iteration limit, gmin stepping switched off, and
node sets at the folding levels. A node shunt of 1 Gohm instead of 10 Gohm in the held-phase
fixture converged all 60 runs. The shunt is a conductance of the matrix with no noise of its own,
and it loads nodes whose impedance at the loop crossovers is a few kohm, so the margins and the
noise are those of the circuit; the held operating points stay within 4.4 mV of the transient.

At ss_cold in the 2 MS/s mode, the amplification-phase operating point converges only by source
stepping, after gmin stepping fails, in every deck that holds that phase and with every boostp
tried, the landed one included. Whether source stepping finishes depends on the exact sizes and
on the solution that the solve starts from. With cut 2 in loop_cm, the held ``op`` converged and both
``ac`` runs after it, which solve the same dc problem again, fell back on the transient method.
With 2u/1u comparator pairs and folding sources 3.75 uA above the tail, the ``op`` fell back and
both ``ac`` runs converged.
Four variants of cut 2 (2u/1u comparator pairs, folding margins of 3.75 and 5 uA) each lost
between one and five of the six 2 MS/s decks at ss_cold, with no trend in the sizing. Where the
solve falls back, it places the outputs at 2.69 V, vctl at -0.54 V and the bottom plates at
3.87 V, so the check is right to refuse it. A boostp that passed this screen would pass by
chance. The booster window must wait for an amplification-phase operating point that converges
without source stepping.

Switched bias lines of the fast mode
------------------------------------

Figures in this section come from ``signoff sim ... mode_change --schematic`` on the bias generator
as it was sized. In the first cut the 30 uA diode of vbpf had no help from the lines around it, and
vbnf came through a 33 kohm filter, which left vbnf 31 mV low one fast period after fast rose at
ss_cold. The sources then ran ahead of the sinks, and the output common mode went to 1.82 to
1.88 V in the conversion of the change. The vbnf filter is now 6 kohm (about 9 ns with the added
sink gates). The diode stays at 30 uA, which takes 200 to 245 ns and meets the mode-change row with
the 6 kohm filter (0.00197 % at ss_cold, ``signoff sim ... mode_change --corner ss_cold`` on the
extracted core).

A 60 uA diode was tried again with the held-phase fixture's 1 Gohm shunt and the landed boostp
(``signoff sim ... mode_change --corner ss_cold,ss_hot`` on the extracted core, with the time to
5 mV taken from the bench's waveforms against the same instant six fast periods later). It brings
vbpf within 5 mV in 118 ns at ss_cold and 143 ns at ss_hot, against 199 and 241 ns at 30 uA, and
the mode change stays far inside its row (0.0051 % at ss_cold and 0.0010 % at ss_hot, against
0.0020 and 0.0029 %). The noise deck on the extracted core then loses its sampling-phase operating
point at ss_cold in both modes, with the outputs found at 0.04 and 0.08 V. Every other held-phase
deck converges at ss_cold and ff_cold. At 30 uA the mode change is already more than eight times
inside its row, so the faster line is not worth a failed run.

With the gates of the fast replica's cascodes on vbcp and vbcn directly, their channel charge, which
comes and goes with the mode, moved vbcn by 157 mV, nlev by 115 mV and vbcp by 79 mV at ss_hot. Each
gate now has a local 33 kohm, 0.5 pF filter, and the kicks fell to 26, 19 and 16 mV.

The filter comments of the first cut claimed 10 MHz, while the gates dominate: vbp is about 250 ns,
vbn about 80 ns and vbcm about 35 ns (hand estimates from gate area and 1/gm, given in the
comments). The mode-change bench's first test of line settling compared each line with a 2 mV
band in continuous time, which the clock kick exceeds on every line. Each switched line is now
compared with the same point of a later period, the pmos lines against vdd.

Drawn core for the fast mode
----------------------------

The layout script now refuses to write a core whose matched halves (each gate's fingers on fnp and
fnn, spp and spn, outp and outn, and the boosters' pairs) differ in finger count or have centroids
more than 0.5 um apart. On the old pattern it reported the steered sinks 16.6 um apart (review
case 22) and the top sources 15 um apart, which were never common-centroid. The steered sinks now
sit three and three at both ends of each side, and the tail and top sources are two rows of 26
fingers whose gates alternate between vbp and vbpf, the upper row the mirror of the lower.

The halves of each signal pair first ran on adjacent routing levels, which put 38.8 fF between fnp
and fnn and 30.3 fF between spp and spn. An empty level between them cut that to 14.5 and 11.8 fF.
The extra height moved a fast top-source P+ area 20.3 um from the nearest n-well tie (LU.a), so a
tie band now sits between the two top-source rows. The extraction then showed -0.26 mV of offset at
tt against -0.017 mV on the schematic: the lower pair row's fnn drain line ran 0.7 um under the
upper row's inp gate line (9.4 fF against 6.5 fF for fnp to inn). A 1.2 um gap between the rows
brought it to 7.2 fF and the offset to -0.038 mV (``signoff sim ... settle --corner tt``).

Bottom plates in the held phases
--------------------------------

In the held amplification phase the bottom plates of Cs (bp, bn) have no DC path, since Sbb only
joins them to each other, so the held fixture's 1 Gohm node shunt pulled them to 0 V. Sbb, which
sits inside the amplification loop, was then held with its NMOS at the full supply and its PMOS
off. The first repair held them at the input common mode through a law like that of the summing
nodes, and every loop bench and the noise bench then failed its operating-point check by 72 to
164 mV (``signoff sim`` of the twelve held-phase decks at the five corners, out folder screen1, on
the schematic for the loop benches and the extracted core for noise). The clocked circuit does
not leave the bottom plates at the sampled common mode. When Sin opens and Sbb closes, the
channel charge of the two switches lands on a node whose only capacitance to ground is the
bottom-plate parasitic in series with the floating top plate, and the plates settle 70 to 160 mV
higher (1.575 V at ss_hot to 1.662 V at ff_cold in the noise bench). The law now takes its level,
vbottom, from the end of the last amplification phase of the same deck's transient, and is off in
the sampling phase, where Sin drives the plates. bp and bn are among the nodes that the check
compares. In the second screen (out folder screen2, same decks and corners) all 60 runs
converged without the transient fall-back and the largest difference was 4.41 mV (noise at
ff_cold). The model's sampler deck holds the plates at 1.5 V, because it has no transient of its
own; at tt its series resistance reads 111.4 ohm there against 114.3 ohm at the clocked 1.611 V,
and against 96.1 ohm with the plates at 0 V before.

Verification time
-----------------

CI took 70.8 minutes at the landing of the 4 MS/s mode, and the runs of the 4 MS/s rows at ss_cold
would have added about 4 more (the review's run times of those benches at tt, eight at a time, over
8 cores). Each cut below was
run at the corner where the figure it touches has the least margin, before and after, with
``signoff sim`` and eight runs at a time on 8 cores; the times are the wall time of that run. A
figure is taken as unmoved when it stays within the spread that the same bench shows over step
limits that all resolve it.

.. list-table::
   :header-rows: 1
   :widths: 30 22 18 18 12

   * - Cut
     - Figure, corner
     - Before
     - After
     - Time of a run
   * - held-phase check transient of six periods instead of ten at a 5 ns step limit instead of
       0.2 ns, its remaining drift bounded from the last three periods
     - opcheck_mv of loop_boostn, tt
     - 1.77 mV
     - 1.75 mV
     - 136 to 79 s
   * - the same, with the bottom-plate law
     - pm_amplification, ff_cold; noise, ff_hot; noise_fast, ff_hot
     - 90.67 deg; 77.19 uV; 79.11 uV
     - 90.80 deg; 77.28 uV; 79.22 uV
     - noise 506 to 224 s, at tt
   * - thd at a 2 ns step limit instead of 1 ns
     - thd, ff_cold; thd, tt
     - -85.43 dBc; -112.43 dBc
     - -85.38 dBc; -112.63 dBc
     - 963 to 797 s
   * - startup at a 5 ns step limit instead of 1 ns, its reference sample 5 us after the early
       one instead of 10 us
     - startup, ff_hot; startup_fast, ff_hot
     - 0.00019 %; not run
     - 0.00057 %; 0.00002 %
     - 561 to 224 s; 814 s at tt to 410 s
   * - mode_change at a 2 ns step limit instead of 0.5 ns
     - mode_change, ss_hot
     - 0.002898 %
     - 0.002842 %
     - 748 to 470 s
   * - the model's own settle run made only at tt, where the agreement is judged
     - model_agreement, tt; dynamic_range, tt
     - 1.81 %; 68.45 dB
     - 1.43 %; 68.44 dB
     - 1002 to 572 s at tt
   * - the drawn core's extraction with each set of parallel fingers as one device (below)
     - thd, ff_cold and tt; thd_fast, ff_cold; settling_stretch, ss_hot; settling_fast, ss_hot;
       noise and noise_fast, ff_hot; dc_gain, ff_cold; mode_change, ss_hot; dynamic_range and
       dynamic_range_fast, ff_hot
     - -85.38, -112.63, -85.52 dBc; 0.008557, 0.003156 %; 77.28, 79.22 uV; 123.29 dB;
       0.002842 %; 67.195, 66.97 dB
     - -85.38, -112.69, -85.56 dBc; 0.008552, 0.003151 %; 77.18, 79.14 uV; 123.35 dB;
       0.003011 %; 67.196, 66.979 dB
     - thd 720 to 263 s at tt

The opcheck and the phase margins come from the operating point and the small-signal runs, which
the shorter transient does not touch; the margins and the noise moved only with the bottom-plate
law. The thd figure at ff_cold read -85.36, -85.43 and -85.45 dBc at step limits of 0.5, 1 and 2 ns,
and -85.38 dBc at 2 ns once the decks shared one body, whose clock edges fall on instants computed
from the period, so it resolves to about 0.1 dB. The start-up
samples after the 20th scatter by about 5 uV around their mean at any step limit (sample 20
against samples 24, 30, 36 and 40 gave 0.00031, 0.00027, 0.00020 and 0.00019 % at ff_hot), so the
start-up figure resolves no better than about 0.0005 %, fifty times below its limit. The agreement
moved with the model's series resistance, which the bottom-plate law raised from 96.1 to 111.4 ohm.

Magic writes each finger of the drawn core as a device of its own, 405 transistors that are 99
devices once each set of parallel fingers is one, and the thd deck had 3395 circuit equations with them against 1253 once
they are merged. ngspice spent 83 % of a thd run evaluating them (``rusage`` of a 5 us cut of the thd deck
at tt: 108 s, of which 89 s matrix load). layout/core_fingers.py (``make fingers``) writes Magic's
netlist again with each set of fingers that share model, w, l, gate, bulk and the pair of source
and drain nets as one device of m fingers with the mean of their junction areas and perimeters,
so every junction keeps the total that Magic extracted, and every wiring capacitor as Magic wrote
it; the seven shorted dummies with a zero source area stay as drawn. signoff/notaboost.toml names
it as the core's ``extracted`` netlist, which signoff matches with the schematic and holds to
Magic's capacitance. The same 5 us cut then took 21.6 s, and its differential output agreed with
the finger-by-finger netlist within 0.9 uV at every sample (the common mode within 34 uV, inside
ngspice's relative tolerance of 1e-4). The figures before come from the runs of the cuts above and
the clean-clone CI run of commit 1f91413 (settling_fast); the figures after from the clean-clone CI
run of commit 6015b49. Only mode_change moved by more than its step-limit spread, by 0.00017 % of
full scale, 150 times below its limit.

Under mismatch the merged devices follow the kit's law for one device of m fingers, as the
schematic's devices do: the threshold offset has the sigma of the whole area, as the mean of m
separate fingers has, but one width and one length offset is drawn for all the fingers, where
Magic's separate fingers each drew their own and so averaged the 3 nm length term over 32 input
fingers. The mismatch figures therefore moved by more than the nominal ones: in the same two runs
the worst gain under mismatch read 3.9958 and 3.9965, the worst THD under mismatch -97.67 and
-93.49 dBc, and the offset, a row with no limit, 4.83 and 9.30 mV sigma of eight samples.

With these cuts the clean-clone CI run of commit 6015b49 took 33.1 minutes (1984 s) on 8 cores,
and that of commit 7a8010d, with the stuck booster aimed at function_tt, 29.5 minutes (1769 s), of
which the stage's rows took 25 minutes and the planted faults 2.9. The longest runs were thd at
169 to 273 s, the model at 199 to 236 s and thd_fast at 142 to 196 s. Before the merged netlist
the landing CI of commit 5e6a3d7 had taken 82.5 minutes (4950 s).

Cuts that were tried and not kept:

- Held operating points straight to source stepping (``gminsteps=0``). Both kinds of gmin
  stepping fail on the held stage before source stepping converges, and skipping them made each
  solve 2.6 times faster with the same operating point to 10 nV. Six of the 60 held-phase runs
  then fell back on the transient method in the sampling phase at ff_cold and ff_hot.
- Two periods of thd warm-up instead of six. At 2 MS/s the figure moved by 0.02 dB at ff_cold,
  but in the 4 MS/s mode at ff_cold the output common mode starts 65 mV above its clocked level
  and the record drifted by 25.3 mV against the 10 mV that the bench allows.
- thd at a 5 ns step limit, which took 722 s against 797 s at 2 ns. At ff_cold it read
  -85.30 dBc, 0.06 dB from the 0.5 ns figure, but at tt -110.39 dBc against -112.43 and
  -112.63 dBc at 1 and 2 ns.
- mode_change at a 5 ns step limit, 321 s against 470 s at 2 ns. The worst error at ss_hot read
  0.002474 % against 0.002898 and 0.002842 % at 0.5 and 2 ns.
- settle at a 1 ns step limit. The stretch error at ss_hot read 0.008577, 0.008557 and 0.008475 %
  at 0.25, 0.5 and 1 ns, so 1 ns moves the row with the least margin by ten times the spread of
  the finer steps, and settle keeps 0.5 ns.

The planted stuck booster was aimed at dc_gain, where the stage read 41.6 to 44.4 dB at the five
corners, instead of the start-up row, whose five runs were the longest of the planted faults. On
the merged netlist the dcgain bench at ss_hot finds the stuck stage's outputs 1050 mV from where
the DC law puts them and gives no value, and a missing value is no catch (clean-clone CI run of
commit 6015b49). The stuck booster now aims at function_tt, one settle run at tt, where the gain
reads 3.9774 against the window's 3.98 (``signoff sim ... settle startup --samples 0`` on a copy
with the patch applied: 3.9729 to 3.9813 over the five corners, four of them outside the window,
and the start-up row missed at four corners). The start-up bench's guard against a stuck stage is
tested on synthetic records in tests/test_startup.py.

The crossed booster keeps function_tt. dc_gain gives no value under it, because the DC law can no
longer place the outputs. The landing CI of commit 5e6a3d7 failed on it: the settle run at tt
lost its operating point and gave no value. On the merged netlist the operating point converges,
the outputs sit at the rail (-3.1 V differential), and settle_post.py stopped on the fitting band
of its time constant, which such a step never passes through. settle_post.py now leaves the time
constant out with a note when the step passes through no fitting band, and still gives the gain,
-0.0013 under the crossed booster; tests/test_settle.py holds both cases on synthetic records.

With the bias generator and the sampler drawn, the clean-clone CI run took 34.3 minutes (2056 s,
commit 93a261c) against 29.2 minutes on commit 5bbfeab, with every row, corner, sample and planted
fault kept. The spec rows took 1618 s against 1454 s, and the runs of sampler.toml and bias.toml
about a minute. The loop decks, which the model bench also runs, lost the most. With both blocks
extracted, three of the held sampling phase's operating points (its op and two of its ac runs)
no longer converge by gmin stepping and fall back on source stepping. loop_boostn at tt took 64
to 76 s on both extractions against 51 to 58 s on both schematics, and 54 and 57 s with only one
of the two extracted (two runs at a time on 8 cores, from the deck of the clean-clone CI run of
commit f140fdc). A settle_fast run took the same time on both views. Allowing 400 Newton
iterations before stepping (itl1) did not help, and no cheaper form of those operating points was
found that keeps their checks, so the time stays above the 30-minute aim and is listed in
signoff/pending.

Crossings of both modes
-----------------------

``make crossings`` on commit 7ed3269, on the finger-by-finger extraction, gave no figure in six
runs. noise at ff_wcs_cold, sf_cold and sf_hot and noise_fast at sf_cold fell back on ngspice's
transient method for a held operating point. thd at ff_cold, mismatch sample 2, drifted 10.4 mV
in output common mode over its record against the bench's 10 mV. headroom at ff_wcs_cold found no
operating point at the first point of its DC sweep. On commit 51e6f8b, with the merged extraction,
the same run took 27 minutes against 83, and only the headroom run gave no figure. The noise decks'
held operating points converged on the merged netlist, and the thd sample, whose mismatch draws
changed with the merged devices, stays within the drift bound. headroom simulates the schematics
of the core's blocks and did not change, so it stays listed in signoff/pending. Every figure that
came out meets its limit, the least margins being thd_fast_mismatch at ff_cold (-84.77 dBc) and
noise_fast at ss_bcs_hot (79 uV).

On commit 2dd461f, whose circuits are those of 93a261c with all three blocks drawn, the run took
32 minutes. headroom at ff_wcs_cold now gives 203.3 mV (219.7 mV in the fast mode), since its
bench runs on the bias generator's extraction. noise at ff_wcs_cold gives no figure: its held
sampling-phase operating point fell back on ngspice's transient method, which the bench refuses,
as it did on commit 7ed3269. It stays listed in signoff/pending. Every figure that came out meets
its limit, the least margins being thd_mismatch at ff_cold (-86.78 dBc) and noise_fast at
ss_bcs_hot (79.01 uV).

Capacitor array in half-picofarad units
---------------------------------------

The plan drew Cs and Cf of both sides as one common-centroid array of 1 pF units. Cf is then a
single unit on each side, and two single units can't both sit at the array's centre, so the
script's check that every capacitor's units share the array's centroid could never pass for
them. The units are 0.5 pF (18.26 um square): Cs is eight units a side and Cf two. The 20 units
form four rows of five with a ring of 22 dummies. The centre column holds Cfn, Cfp, Cfp and Cfn,
and the other columns a checkerboard of Csp and Csn that is point-symmetric about the centre, so
each capacitor's centroid is the array's. The total area of each capacitor is the same as with
1 pF units, and so is its mismatch: the kit gives each cap_cmim a relative sigma of
1 % um / sqrt(area), 0.055 % for a 0.5 pF unit, which makes 0.043 % for one side's Cs/Cf and
0.061 % for the difference of the two sides' ratios. layout/sampler.py refuses to write an array
whose capacitors miss the centre by more than 0.01 um or have the wrong number of units.

Sides of the sampler schematic
------------------------------

The first run of the sampler's own bench (each side's charge gain with an ideal transconductor
closing each side, ``signoff sim signoff/sampler.toml ratio --corner tt --schematic``) gave
4.0007 on the p side and 3.9983 on the n side of the schematic. Sbb was one device of eight
fingers with its drain on bp, which put more junction on bp than on bn, and the shorted bottom
plates then settled at a level that moved with the signal. The layout draws Sbb as two mirrored
halves, and the schematic now has the same two halves of four fingers, one with its drain on each
plate. Both sides then read 3.9995.

Reset switch in Cf
------------------

On the first extraction of the drawn sampler each side's charge gain was 0.12 % below the
schematic's (0.167 % and 0.089 %), against the block's limit of 0.05 %. The reset switch's own
source and drain strips and their wiring put 1.2 fF between yp and outp, in parallel with Cf,
which the schematic doesn't have and which the switch's drawn size can't avoid. Each side now has
a TopMetal1 plate over a Metal5 plate between xp and bp, which returns four times the excess to Cs,
sized on Magic's extraction. In the first cut it was a 10 um plate of 5.2 fF beside the switches,
and the deviation was 0.0011 % to 0.0053 % over the five corners (``signoff run
signoff/sampler.toml``). With the array redrawn for less summing-node capacitance (next section)
each unit's own plate capacitance changed, and the trim is a 7.7 um plate of 4.1 fF under each
side's route, sized so that the mean of the two sides' gains equals the schematic's. The trim
follows the extraction's coefficients, so a change of the reset switch or its wiring needs the
plate sized again.

Summing-node capacitance of the array
-------------------------------------

With the first drawn array the stage's settling time constant at tt rose from 11.76 to 12.64 ns,
and at ss_hot from 15.34 to 16.32 ns, where the stretch goal of 0.01 % at 150 ns was then missed
(0.0153 %, clean-clone CI run of commit f140fdc). The summing nodes carried far more than the
schematic's 5 fF: xp had 245 fF in all, of it 85 fF to xn and 113 fF to vss. A capacitor between
xp and xn counts twice in the differential mode, and both lower the feedback factor. The Csp and
Csn plates of the checkerboard stood 1.7 um apart, with their top plates grown over the whole
bottom plate and onto a vss grid, and the xp and xn buses ran side by side over a vss plane. The
array now has a pitch of 25.7 um, so plates of different nets are 8 um apart, each top plate is
only the kit cell's own, nothing of vss lies under a top-plate net, each half of Cs is joined at
the corners between its columns by short TopMetal2 jumpers and TopMetal1 bridges that never pass
over another net's plate, and each side runs to the switches down its own lane. xp then has 71 fF
in all, 4 fF of it to xn, and yp 34 fF (Magic's extraction of build/gds/sampler.gds). Of xp's, about
12 fF is inside the stop and sxy switches and 19 fF the fringe of the kit's own top plates. The
time constant at tt is 12.04 ns (``signoff sim signoff/notaboost.toml settle --corner tt``). The
block grew from 164.7 x 234.7 um to 180.9 x 247.5 um. The sides' charge gains now differ by about
0.018 %, since each side's link passes a Cf unit of the other side, and both stay within 0.011 % of
the schematic's.

Bent resistors of the bias generator
------------------------------------

The two rppd resistors (117 and 110 um) are drawn with one bend each. The kit's model adds
0.727 um of length for each bend, and its LVS deck counts 2 w + ps (1.18 um), so the stripes are
cut to give the schematic's length in the model. LVS then reads 117.45 and 110.45 um, 0.4 % long
and within its 1 % tolerance. A first cut with ten bends read 121.52 against 117 um and failed
LVS. The extracted resistances are within 0.003 % of the schematic's at tt. An 11 um rhigh is
36 kohm at tt, not the 33 kohm that the schematic's comments gave, and the comments now give the
kit's value and the time constants that follow from it.

ADC sample moved by the output reset
------------------------------------

With the first drawn sampler the stage's gain at tt fell from 3.9993 to 3.9922, THD at tt rose
from -114 to -67.6 dBc against a limit of -70 dBc, and the mode-change bench refused its
conversions for a settled gain of 3.979 (``signoff sim signoff/notaboost.toml settle``, ``thd``
and ``mode_change`` at tt). The sampler's own bench showed nothing, because it reads the outputs
and not the held sample. After sadc opens, adcp holds the sample on the ADC's 1 pF, and in the
next sampling phase the reset switch pulls outp to the common mode. The extraction had 5.38 fF
between adcp and outp, from adjacent routing levels over the switch row and adjacent Metal3
columns, so the held sample lost 0.54 % of the output's step. With those two capacitors deleted
from the netlist the gain read 3.9990 and THD -114 dBc. The ADC switches now sit at the top of
their rows with their columns over their own dummies, a vss level separates the ADC level from
the output and input levels, vss columns stand beside the ADC columns, and Metal1 fences of vss
stand between every ADC strip and a strip of another net. adcp-outp is then 0.031 fF and every
other coupling of an ADC node to a net that moves after p2e falls at most 0.043 fF. The switch's
own facing strips alone gave 0.32 fF, which only the fences remove.

The extraction also gave one shorted ADC dummy on each node a junction of 7.95 um2 and 101 um,
which is the whole node's Metal1 area and perimeter and not a diffusion. layout/fingers.py now
gives every shorted dummy the junctions that the kit computes from its width, as the schematic
does.
