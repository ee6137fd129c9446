notaboost gain stage
====================

notaboost is a fully differential switched-capacitor gain stage with a gain of four, made for a
pressure-sensor chip in IHP SG13G2. It samples the bridge front end at 2 MS/s and drives the
1 pF sampling capacitor of a 12-bit SAR ADC on each side. Its main figure is settling to within
0.025 % of the final value 200 ns into the amplification phase, for a full-scale step of 2 Vpp
differential at the output.

The amplifier is a folded-cascode OTA with a PMOS input pair. Its NMOS cascodes are regulated by
a PMOS-input folded-cascode booster (boostn) and its PMOS cascodes by an NMOS-input one (boostp),
each fully differential with a common-mode loop of its own, so the open-loop gain stays far
above what a 12-bit static error allows over the whole output range. A switched-capacitor
common-mode feedback (cmfb) holds the output common mode at vcm, and a cascode bias generator
derives every bias from the 10 uA reference current. The gain is set by eight 0.5 pF units of Cs
against two of Cf on each side. Every transistor is an sg13_hv device on the 3.3 V
supply and every capacitor a PDK ``cap_cmim``. The stage contains no logic.

Block diagram
-------------

::

                p1 (TG)          p1e              p2 (TG)
    vinp ─[Rsrc]──o/o── bp ──|Cs 4p|── xp ──o/o── vcm
                        │               └──o/o── yp ──┬──|Cf 1p|──┐
                   p2 ──o/o (bp to bn)      p2        │           │
                                                      ├─o/o (p1)──┤  reset: yp to outp
                                                      │           │
                                                    ┌─┴───────────┴─┐      p2e (TG)
                             iref ──▶ bias ──▶      │  ota  + boostn │── outp ─┬─o/o── adcp ──|1p ADC|
                                     vbias[..]      │       + boostp │── outn ─┼─o/o── adcn ──|1p ADC|
                                                    │  cmfb (SC)     │        Cx 2p a side
                                                    └────────────────┘
    (the n side mirrors the p side; yp drives the ota input inn, yn drives inp)

The ota, the boosters and the cmfb form the core. The core, the bias generator and the sampling
network (Cs, Cf, Cx and the switches) are each drawn, and the testbenches simulate their
extractions. A static mode pin, fast, selects a 4 MS/s mode of the same stage.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 3.0 to 3.6 V, must be up before vcm, the inputs, iref and the clocks
   * - vss
     - supply
     - ground
   * - vinp, vinn
     - input
     - differential input, common mode 1.5 V, full scale +/-0.25 V differential
   * - vcm
     - input
     - common-mode reference, 1.5 V, sets the top plates of Cs in sampling and the output
       common mode
   * - iref
     - input
     - reference current, 10 uA into the pin
   * - adcp, adcn
     - output
     - to the ADC sampling capacitor (1 pF a side), connected while p2e is high
   * - p1, p1b
     - clock
     - sampling phase and its complement
   * - p1e, p1eb
     - clock
     - early sampling phase and its complement
   * - p2, p2b
     - clock
     - amplification phase and its complement
   * - p2e, p2eb
     - clock
     - early amplification phase for the ADC switch and its complement
   * - fast, fastb
     - input, static
     - mode pin and its complement: low for 2 MS/s, high (vdd) for 4 MS/s with the ota's
       currents doubled

Clocks swing from vss to vdd. Each complement switches at the same instants as its clock, and the
pair drives the NMOS and PMOS halves of the transmission gates.

Clock timing
------------

The period is 500 ns. Every edge is a 1 ns ramp that starts at the time given in the table.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 60

   * - Clock
     - Rises at
     - Falls at
     - Switches closed while high
   * - p1
     - 0 ns
     - 244 ns
     - Sin, Sres, and the cmfb refresh capacitors across the sense capacitors
   * - p1e
     - 0 ns
     - 241 ns
     - Stop
   * - p2
     - 250 ns
     - 494 ns
     - Sxy, Sbb, and the cmfb refresh capacitors to vcm and vbcm
   * - p2e
     - 250 ns
     - 491 ns
     - Sadc

p1 and p2 never overlap, with 5 ns between the end of one and the start of the other. p1e falls
3 ns before p1, so the top plates of Cs are released before the input switch opens and the input
is sampled at the fall of p1e. p2e falls 3 ns before p2, so the ADC switch is open before Sxy and
Sbb open and their kick cannot reach the ADC capacitor. The sample held on the ADC capacitor is
read 10 ns after p2 falls, which is where the gain and the THD are measured. The stage is verified
with this timing only.

4 MS/s mode
-----------

With fast high the period is 250 ns: p1 rises at 0 ns and falls at 119 ns, p2 rises at 125 ns and
falls at 244 ns, and p1e and p2e fall 3 ns before p1 and p2. Settling is judged 115 ns into p2,
when p2e falls. The pin switches in a second set of tail, top-source and sink fingers, which
doubles the ota's currents at the same effective voltages, while the cascodes, the boosters, the
common-mode feedback and the sampling network are the same in both modes. The added fingers take
their gates from lines of their own in the bias generator, each driven by its own diode and held
at its rail while the mode is off, so the lines that the running stage uses carry no charge of
theirs. The 2 MS/s mode keeps its lower supply current.

The clock period and fast change together at the start of a sampling phase. The third full
conversion after a change, in either direction, lies within 0.025 % of the same input's settled
conversion in the new mode; the mode_change testbench places the change in p1 and in p2 at every
corner. The rows of the 4 MS/s mode in the electrical characteristics are the project's own, each
with the limit and the corners of its 2 MS/s row.

Power-up
--------

vdd must come up before vcm, the inputs and iref, and the high level of the clocks and of fast
must follow vdd. The p+ diffusions of the transmission-gate PMOS devices sit at vcm and at the inputs, in
n-wells tied to vdd, and would be forward-biased while those pins stood above vdd. Ramping every
one of them in proportion to vdd is allowed. The startup testbench ramps vdd, vcm, the inputs,
iref and the clock levels together over 5 us with the clocks and full-scale steps running, and
holds the 20th sample to the limit of the start-up row in the electrical characteristics, against
the 30th. In the 4 MS/s mode the sample held 10 us after the ramp starts (the 40th) is held against
the one 5 us later.

Operation
---------

.. list-table::
   :header-rows: 1
   :widths: 10 22 10 58

   * - Switch
     - Between
     - Closed in
     - Purpose
   * - Sin
     - vinp and bp
     - p1
     - tracks the input on the bottom plates of Cs
   * - Stop
     - xp and vcm
     - p1e
     - holds the top plates of Cs at vcm, opens first
   * - Sres
     - yp and outp
     - p1
     - resets Cf and closes the ota in unity gain
   * - Sxy
     - xp and yp
     - p2
     - connects Cs to the summing node
   * - Sbb
     - bp and bn
     - p2
     - joins the bottom plates, which transfers the sampled charge and rejects the input common
       mode
   * - Sadc
     - outp and adcp
     - p2e
     - drives the ADC sampling capacitor

Every switch is a transmission gate, and the n side mirrors the p side.

Sampling phase
~~~~~~~~~~~~~~

In p1 the bottom plates of Cs track the input through Sin while Stop holds the top plates at vcm.
Stop opens first on p1e, so the sampled charge is set at a node that sits at vcm whatever the
input, and the charge injected there does not depend on the signal (bottom-plate sampling). Sres
shorts each Cf and puts the ota in unity-gain feedback. The feedback factor is then near one and
the load is light (Cx, the cmfb capacitors, the ota's own input and the wiring), so the loop
crosses over several times higher than in amplification. The ADC switch is open, and the ADC
capacitor holds the last sample. Cf is reset to zero and not to the ota's offset, so the offset
is not cancelled and reaches the output.

Amplification phase
~~~~~~~~~~~~~~~~~~~

In p2 Sbb joins the bottom plates of the two sides and Sxy connects the top plates to the summing
nodes. The sampled charge moves onto Cf, and the output settles to four times the differential
input sampled at the fall of p1e, with the same sign. On p2e the ADC capacitor is connected to the
output. It still holds the previous sample, which can be the opposite full scale, so the step the
stage must settle includes that charge. The feedback factor is about Cf/(Cs + Cf + Cin), near 1/5.4,
and the load is the ADC capacitor, Cx, the sense capacitors and Cf in series with the summing node.

Common-mode feedback
~~~~~~~~~~~~~~~~~~~~

The sense capacitors (0.3 pF) join each output to the control node vctl, which steers six of the
thirteen fingers of each folding sink in the ota. In p2 the refresh capacitors are charged
between vcm and vbcm, the replica level at which the sinks take exactly what the PMOS side gives.
In p1 they are placed across the sense capacitors. The amplification phase therefore sees only
the sense capacitors as common-mode load.

Electrical characteristics
--------------------------

The tables below are generated by doc/datasheet.py from one ``signoff run`` of
signoff/notaboost.toml, and ``make datasheet`` writes them again from the run in
build/signoff/notaboost. The mismatch rows use fixed-seed samples at tt.

.. include:: datasheet_figures.rst
   :end-before: .. part: offset

The Source column gives the view of the circuit that each testbench simulated. Testbenches that
instantiate the core whole (settle, thd, dcgain, noise and startup) simulate the capacitance
extractions of the drawn core, bias generator and sampling network, with each set of parallel
fingers as one device. The loop testbenches and headroom reach inside the core, so they simulate
the schematics of its blocks, with the drawn core's capacitance in the loop testbenches, and the
extractions of the bias generator and, in the loop testbenches, the sampling network. signoff
labels their rows "on the schematic". The two rows of the model come from the model, whose
parameters come from block runs at the same corner (see Model below).

The testbenches of the stage drive vinp and vinn through 1 kohm, the clocks through 100 ohm and
vdd through 1 ohm, load adcp and adcn with a 1 pF ``cap_cmim`` each, and feed iref from an ideal
10 uA source. The figures are measured as follows.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Measurement
   * - Closed-loop gain
     - change of the sample held on the ADC capacitor between two periods with opposite
       full-scale inputs, divided by the change of the input
   * - Settling error
     - difference between adcp - adcn and its final value, in percent of the final value, at
       200 ns (150 ns for the stretch row) after p2 rises. The step runs from one full scale to
       the other, and the final value is read at the end of a 2 us amplification phase.
   * - Supply current
     - mean current from the supply over one normal period, including the reference current
   * - Open-loop DC gain
     - slope of the DC transfer curve of the core with the bias generator, at -1, 0 and +1 V
       differential output. Every node carries a 10 Gohm shunt, which the operating point needs
       at the cold corners, so the figure is a lower bound, 2 to 6 dB below the unloaded gain.
   * - Phase margins
     - loop gain by Tian's method with the clocks held at DC in one phase, margin at the last
       falling 0 dB crossing
   * - THD
     - harmonics 2 to 9 of a 7-cycle tone in 64 samples held on the ADC capacitor, after 6
       periods of warm-up
   * - Start-up error
     - difference between the 20th and the 30th sample after the start of the supply ramp, in
       percent of the 30th

Performance curves
------------------

.. figure:: settling.png

   Settling of a full-scale step in the long amplification phase of the settle testbench at
   |settle corners|. The upper panel shows adcp - adcn, the lower one the error against the
   final value with the 0.025 % band and the 200 ns mark. The dot marks the last entry into the
   band. From |run|, on the |settle source|.

.. figure:: loop_gain.png

   Differential loop gain T of the main loop at tt, opened between the summing nodes and the ota
   inputs, in the amplification phase (loop_amp) and in the sampling-phase reset (loop_samp).
   The dots mark the crossovers. From |run|, on the |loop source|.

.. figure:: dc_gain.png

   Open-loop gain of the core against its differential output level at every corner, as the
   slope of the dcgain testbench's transfer curve between neighbouring points 50 mV apart. The
   10 Gohm node shunt makes it a lower bound. From |run|, on the |dcgain source|.

Untrimmed offset
----------------

The offset is reported untrimmed. It is read as the sample held on the ADC capacitor after an
amplification phase with zero differential input. Each device of the extracted core draws one
width and length offset for all its fingers, as a schematic device does. With separate draws for
every finger eight samples with the same seeds had read 4.83 mV sigma (the clean-clone CI run of commit
1f91413).

.. include:: datasheet_figures.rst
   :start-after: .. part: offset
   :end-before: .. part: noise

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the noise of
the clocked stage is an estimate built from .noise and kT/C. The noise testbench holds each phase
at DC and adds four input-referred terms as a root sum of squares:

- the kT/C noise sampled on Cs, at the corner's temperature and the capacitance measured there,
- the kT/C noise of Cf frozen when Sres opens, divided by the gain,
- the .noise of the amplification phase on the ADC capacitor, integrated from 1 kHz to 10 GHz
  and divided by the gain,
- the .noise of the sampling phase at the ota inputs, held on the ota's input capacitance Cin
  when Sres opens and scaled by Cin/Cs.

Cin is measured at 1 MHz in the same run and is the input capacitance of the core alone, so the
switch parasitics on the summing node are not counted in it. On the extracted core it comes out
about a fifth lower than on the schematic core, because the extracted devices carry no overlap and
fringe capacitance of their own (Design notes, section "Input capacitance of the extracted core"),
so the extracted figures lean to the low side. The table of both views below gives noise and
dynamic range on the extracted core and on the schematics of the core's blocks, and the margin on
the worse of the two. Flicker noise below 1 kHz is not counted.

.. include:: datasheet_figures.rst
   :start-after: .. part: noise
   :end-before: .. part: views

.. include:: datasheet_figures.rst
   :start-after: .. part: views
   :end-before: .. part: model

Model
-----

The model of the stage (notaboost/model.py) writes one side of the amplification phase as node
equations: the charge on Cs behind the resistance of Sxy and half of Sbb, the summing node, the
output node with its load and the ADC capacitor behind Sadc, a transconductor that slews at the
output current of full input overdrive, its second pole, the open-loop gain against output level,
and the two booster doublets. Each phase starts with the ADC capacitor at the previous sample. The
noise is the total of the four terms of the noise estimate, added to every sample as a seeded
Gaussian record.

The model bench simulates at each corner the blocks that set the parameters (the extracted core
with its bias generator, the sampling network, the DC transfer curve, both booster loops and the
noise testbench), then runs the model, and at tt, where the agreement is judged, the settle
testbench. Its dynamic range is the ratio of a full-scale tone to the noise in a 4096-point record,
with DC and harmonics 2 to 9 left out, and must be at least 66 dB at every corner. Its settling
time to 0.025 % for the settle testbench's step must lie within 10 % of the transistors' at tt.

.. include:: datasheet_figures.rst
   :start-after: .. part: model
   :end-before: .. part: blocks

Layout
------

Each drawn block is a KLayout script that places the PDK's PCells and wires them, and each has a
configuration of its own that holds it to zero DRC errors, an LVS match and a row on the block
alone at every corner. The project's own checks hold all three to LU.b and to the spacing beside
wide metal lines.

.. figure:: core_layout.png

   The drawn core, 75.5 x 303.0 um, pictured by layout/png.py from build/gds/core.gds. The
   picture was committed with commit 660288b, whose layout/core.py draws the same geometry as the
   present one. Drawn layout, not a simulation result.

In the core the input pair is common-centroid in two cross-coupled rows with dummies at both ends
and a guard ring of its own. The matched sinks, sources and cascodes are interdigitated, and the
cmfb capacitors are built from matched units.

.. figure:: sampler_layout.png

   The drawn sampling network, 180.9 x 247.5 um, pictured by layout/png.py from
   build/gds/sampler.gds of the commit that the characteristics name. Drawn layout, not a
   simulation result.

The sampling network's Cs and Cf units of both sides form one array of 0.5 pF units, four rows of
five inside a ring of dummies. The centre column holds the Cf units and the other columns a
checkerboard of Cs that is point-symmetric about the centre, so that every capacitor's units share
the array's centroid. Plates of different nets stand 8 um apart, each half of Cs is joined at its
corners by short jumpers that never pass over another net's plate, and each side runs down a lane
of its own, the mirror of the other's, to the switches. The switches of the two sides mirror each
other about the array's axis, below it, with Cx on either side. The ADC switches and their nodes are fenced with vss from every net
that moves while the ADC holds its sample.

.. figure:: bias_layout.png

   The drawn bias generator, 67.5 x 129.2 um, pictured by layout/png.py from build/gds/bias.gds
   of the commit that the characteristics name. Drawn layout, not a simulation result.

In the bias generator the mirrors sit in one row with the diode that they copy, the fast-mode
replica beside the replica that it copies, and each level diode beside the cascode that it biases.
The filter capacitors are ``cap_cmim`` units of 0.5 pF.

.. include:: datasheet_figures.rst
   :start-after: .. part: blocks
