# notaboost

notaboost is a fully differential switched-capacitor gain stage with a gain of four for a
pressure-sensor chip in IHP SG13G2. It samples the bridge front end at 2 MS/s and drives the
1 pF sampling capacitor of a 12-bit SAR ADC, to which it must settle within 0.025 % in 200 ns
at 2 Vpp differential output. The amplifier is a folded-cascode OTA with a PMOS input pair whose
NMOS and PMOS cascodes are each regulated by a fully differential gain-boost amplifier, so the
open-loop gain stays far above what a 12-bit static error allows. Every transistor is an
sg13_hv device on the 3.3 V supply and every capacitor a kit `cap_cmim`.

## Block diagram

```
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
```

## Results

The tables are the spec/table.md files of the `signoff run` of each configuration that `.ci/run`
made on a clean clone of commit 93a261c with an empty HOME, over the five corners and the mismatch
samples. Every binding row of both modes is met at every corner of its row. signoff/core.toml,
signoff/sampler.toml and signoff/bias.toml ended SIGNOFF PASS, and signoff/notaboost.toml ended
SIGNOFF OPEN, whose one open item is the listed miss of the open Cs unit; the other four planted
slips were caught. The whole run took 34.3 minutes (2056 s) on 8 cores, 27.0 of them the stage's
rows and 4.2 the planted faults, against 29.2 minutes before the bias generator and the sampler
were drawn (see the design notes, section "Verification time").

Every bench that instantiates the stage whole simulates the three extractions (signoff labels
those rows "met"). The phase margins and the headroom rows come from the schematics of the core's
blocks, because their benches reach inside the core, with the extractions of the bias generator
and the sampler, and the phase margins carry the drawn core's capacitance; signoff labels them
"on the schematic". The rows of the model come from the model, whose parameters come from block
runs on the same views, with the booster loops on the schematics of the core's blocks. The stretch
goal of 0.01 % at 150 ns is missed at ss_hot by 0.000326 % (it gates nothing). The last row of the
first table is the project's own, not the specification's.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop gain, full-scale steps, typical corner | at least 3.98, at most 4.02 | 3.9992 |  | tt | 3.9992 | 3.9992 | met |
| closed-loop gain, full-scale steps | at least 3.98, at most 4.02 | 3.9985 |  | ff_cold | 3.9985 | 3.9994 | met |
| closed-loop gain under mismatch | at least 3.98, at most 4.02 | 3.996 |  | tt sample 1 | 3.996 | 4.0008 | met |
| settling error 200 ns into amplification, full-scale step | at most 0.025 | 0.000612 | % | ss_hot | 5.5e-05 | 0.000612 | met |
| settling error 150 ns into amplification, full-scale step | at most 0.01 | 0.010326 | % | ss_hot | 0.000115 | 0.010326 | missed (stretch) |
| supply current including the reference | at most 1.2 | 1.0589 | mA | tt | 1.0589 | 1.0589 | met |
| untrimmed differential output offset, one sigma | no limit | 9.2996 | mV | tt, sigma of 8 samples | 9.2996 | 9.2996 | measured (stretch) |
| open-loop DC gain, worst of -1, 0 and +1 V differential output | at least 86 | 123.34 | dB | ff_cold | 123.34 | 131.67 | met |
| main loop phase margin, amplification phase | at least 60 | 90.78 | deg | ff_cold | 90.78 | 94.52 | met on the schematic |
| main loop phase margin, sampling-phase reset | at least 50 | 75.68 | deg | ff_hot | 75.68 | 78.2 | met on the schematic |
| NMOS-cascode booster loop phase margin | at least 55 | 72.76 | deg | ss_hot | 72.76 | 73.15 | met on the schematic |
| PMOS-cascode booster loop phase margin | at least 55 | 77.04 | deg | ss_cold | 77.04 | 79.73 | met on the schematic |
| main common-mode loop phase margin, worse of both phases | at least 45 | 88.02 | deg | ss_hot | 88.02 | 89.38 | met on the schematic |
| NMOS-cascode booster common-mode loop phase margin | at least 45 | 67.19 | deg | ss_cold | 67.19 | 69.24 | met on the schematic |
| PMOS-cascode booster common-mode loop phase margin | at least 45 | 76.24 | deg | ff_cold | 76.24 | 77.98 | met on the schematic |
| error of the 20th sample after a supply ramp | at most 0.025 | 0.0005 | % | ff_cold | 6e-05 | 0.0005 | met |
| THD, 2 Vpp differential coherent tone, 64-point record | at most -70 | -87.84 | dBc | ff_cold | -113.6 | -87.84 | met |
| THD under mismatch | at most -70 | -98.59 | dBc | tt sample 4 | -113.63 | -98.59 | met |
| THD at the typical corner | at most -80 | -113.6 | dBc | tt | -113.6 | -113.6 | met (stretch) |
| input-referred sampled noise, differential rms, estimate from .noise and kT/C | at most 85 | 77.15 | uV | ff_hot | 55.93 | 77.15 | met |
| dynamic range on the model, 4096-point spectrum | at least 66 | 67.2 | dB | ff_hot | 67.2 | 69.994 | met on the schematic |
| model settling time to 0.025% against the transistors | at most 10 | 1.04 | % | tt | 1.04 | 1.04 | met on the schematic |
| least vds - vdsat of the main cascodes, booster output devices and booster tails at -1, 0 and +1 V output | at least 100 | 115.6 | mV | ss_hot | 115.6 | 320.5 | met on the schematic |

The 4 MS/s mode, with `fast` high, is judged by rows of the project's own, each with the limit and the
corners of its 2 MS/s row, with mismatch at tt; the mode change is judged at every corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop gain, full-scale steps, 4 MS/s mode | at least 3.98, at most 4.02 | 3.9984 |  | ff_cold | 3.9984 | 3.9993 | met |
| closed-loop gain under mismatch, 4 MS/s mode | at least 3.98, at most 4.02 | 3.996 |  | tt sample 1 | 3.996 | 4.0007 | met |
| settling error 115 ns into amplification, full-scale step, 4 MS/s mode | at most 0.025 | 0.003741 | % | ss_hot | 0.000144 | 0.003741 | met |
| supply current including the reference, 4 MS/s mode | at most 2.4 | 1.9576 | mA | tt | 1.9576 | 1.9576 | met |
| open-loop DC gain, worst of -1, 0 and +1 V differential output, 4 MS/s mode | at least 86 | 119.92 | dB | ff_cold | 119.92 | 129.73 | met |
| main loop phase margin, amplification phase, 4 MS/s mode | at least 60 | 91.39 | deg | ff_cold | 91.39 | 96.98 | met on the schematic |
| main loop phase margin, sampling-phase reset, 4 MS/s mode | at least 50 | 72.09 | deg | ff_hot | 72.09 | 75.45 | met on the schematic |
| NMOS-cascode booster loop phase margin, 4 MS/s mode | at least 55 | 73.94 | deg | ff_hot | 73.94 | 74.52 | met on the schematic |
| PMOS-cascode booster loop phase margin, 4 MS/s mode | at least 55 | 77.73 | deg | ss_cold | 77.73 | 80.27 | met on the schematic |
| main common-mode loop phase margin, worse of both phases, 4 MS/s mode | at least 45 | 90.55 | deg | ss_hot | 90.55 | 91.89 | met on the schematic |
| NMOS-cascode booster common-mode loop phase margin, 4 MS/s mode | at least 45 | 68.14 | deg | ss_cold | 68.14 | 70.58 | met on the schematic |
| PMOS-cascode booster common-mode loop phase margin, 4 MS/s mode | at least 45 | 76.34 | deg | ff_cold | 76.34 | 78.27 | met on the schematic |
| error of the sample 10 us after the start of a supply ramp against the sample 5 us later, 4 MS/s mode | at most 0.025 | 0.0007 | % | ff_hot | 6e-05 | 0.0007 | met |
| THD, 2 Vpp differential coherent tone, 64-point record, 4 MS/s mode | at most -70 | -88.53 | dBc | ff_cold | -114.67 | -88.53 | met |
| THD under mismatch, 4 MS/s mode | at most -70 | -99.23 | dBc | tt sample 4 | -113.56 | -99.23 | met |
| input-referred sampled noise, differential rms, estimate from .noise and kT/C, 4 MS/s mode | at most 85 | 79.12 | uV | ff_hot | 56.96 | 79.12 | met |
| least vds - vdsat of the main cascodes, booster output devices, booster tails and the ota tail at -1, 0 and +1 V output, 4 MS/s mode | at least 100 | 139.4 | mV | ss_hot | 139.4 | 337.6 | met on the schematic |
| dynamic range on the model, 4096-point spectrum, 4 MS/s mode | at least 66 | 66.981 | dB | ff_hot | 66.981 | 69.835 | met on the schematic |
| model settling time to 0.025% against the transistors, 4 MS/s mode | at most 10 | 1.21 | % | tt | 1.21 | 1.21 | met on the schematic |
| error of the third conversion after a change of the mode pin against the same input's settled conversion in the new mode, worst of four changes | at most 0.025 | 0.004162 | % | ss_cold | 0.000767 | 0.004162 | met |

The drawn blocks on their own, each in its own configuration with zero DRC errors, an LVS match,
capacitance extraction and its rows on the extraction at every corner. The core's row is the
specification's; those of the sampler and the bias generator are the project's own, each against
the block's schematic run at the same corner.

signoff/core.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain of the extracted core, worst of -1, 0 and +1 V differential output | at least 86 | 123.3 | dB | ff_cold | 123.3 | 131.52 | met |

signoff/sampler.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| deviation of the p side's charge gain Cs/Cf on the extraction from the schematic's | at most 0.05 | 0.01114 | % | ss_cold | 0.00833 | 0.01114 | met |
| deviation of the n side's charge gain Cs/Cf on the extraction from the schematic's | at most 0.05 | 0.01028 | % | ff_cold | 0.00506 | 0.01028 | met |

signoff/bias.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst deviation of the voltage lines vbp, vbcn, vbcp, vbcm, vbpf and vbnf on the extraction from the schematic's, both modes | at most 1 | 0.0231 | mV | ss_hot | 0.0183 | 0.0231 | met |
| worst deviation of the booster currents ibn and ibp on the extraction from the schematic's, both modes | at most 0.5 | 0.0001 | % | ff_hot | 0 | 0.0001 | met |

The two sides' Cs/Cf differ only at random: from the kit's cap_cmim mismatch law, one side's ratio
has a sigma of 0.043 % and the difference of the two sides' ratios 0.061 % (the datasheet gives the
derivation).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V; vdd must come up before vcm, the input and iref |
| vinp, vinn | input | differential input, common mode near 1.5 V, full scale +/-0.25 V differential |
| adcp, adcn | output | to the ADC sampling capacitor (1 pF a side), held after p2e falls |
| vcm | input | common-mode reference, 1.5 V |
| iref | input | 10 uA reference current into the pin |
| p1, p1b | clock | sampling phase and its complement |
| p1e, p1eb | clock | early sampling phase, falls 3 ns before p1 |
| p2, p2b | clock | amplification phase |
| p2e, p2eb | clock | early amplification phase for the ADC switch, falls 3 ns before p2 |
| fast, fastb | input, static | low: 2 MS/s; high (vdd): 4 MS/s with the ota's currents doubled |

## Clocks

The period is 500 ns. p1 is high from 0 to 244 ns, p2 from 250 to 494 ns, with 1 ns edges.
p1e and p2e rise with p1 and p2 and fall 3 ns before them, so the top plates of Cs are released
before the input switch opens, and the ADC switch opens before Sxy and Sbb disturb the output.

## Fast mode

With `fast` high the stage converts at 4 MS/s. The period is then 250 ns, p1 is high from 0 to
119 ns and p2 from 125 to 244 ns, and p1e and p2e again fall 3 ns earlier. The ADC capacitor is
read when p2e falls, so settling is judged 115 ns into p2. The pin switches in a second set of
tail, top-source and sink fingers, which doubles the ota's currents at the same effective
voltages, and the cascodes are twice as wide so that they keep theirs. The added fingers have
gate lines of their own (vbpf, vbnf), each driven by its own diode and held at its rail while the
mode is off, so no line that the running stage uses takes their gate charge. The clock period and
`fast` change together at the start of a sampling phase, and the third conversion after a change
is within 0.025 % of the settled one.

## Blocks

| Block | File | Content |
|---|---|---|
| ota | cells/ota.spice | folded cascode, PMOS input pair, NMOS sinks half steered by the CMFB |
| boostn | cells/boostn.spice | PMOS-input folded-cascode booster of the NMOS cascodes, with its own CMFB |
| boostp | cells/boostp.spice | NMOS-input folded-cascode booster of the PMOS cascodes, with its own CMFB |
| cmfb | cells/cmfb.spice | switched-capacitor common-mode feedback, refreshed in p1 |
| bias | cells/bias.spice | cascode bias generator fed by iref, with the replicas that set the cascode levels and the switched lines of the fast mode |
| bias, drawn | layout/bias.py | the bias generator's layout |
| sampler | cells/sampler.spice | Cs and Cf in 0.5 pF units, Cx, the switches and the ADC transmission gates |
| sampler, drawn | layout/sampler.py | the sampler's layout |
| core | cells/core.spice | ota, boostn, boostp and cmfb connected |
| core, drawn | layout/core.py | the core's layout |
| stage | cells/stage.spice | core, bias and sampler connected |

The core, the sampler and the bias generator are each drawn by a KLayout script that places the
kit's PCells and wires them, on the few drawing helpers of layout/draw.py. `make layout` writes
build/gds/core.gds, sampler.gds and bias.gds, which are never committed; doc/core_layout.png,
doc/sampler_layout.png and doc/bias_layout.png are their pictures, drawn by layout/png.py
(`klayout -zz -rd cell=CELL -r layout/png.py`).

| Block | Size | Drawing |
|---|---|---|
| core | 75.5 x 303.0 um | the input pair common-centroid in two cross-coupled rows with dummies at both ends and its own guard ring; the matched sinks, sources and cascodes interdigitated with the fast mode's fingers among them; the CMFB capacitors unit-matched. The script refuses a core whose ota halves (fnp and fnn, spp and spn, outp and outn) differ in finger count or centroid |
| sampler | 180.9 x 247.5 um | Cs and Cf of both sides in one array of twenty 0.5 pF units inside a ring of 22 dummies, every capacitor's units on the array's centroid, which the script checks; plates of different nets 8 um apart, each half of Cs joined by short jumpers at its corners, equal mirrored routes to the switches, mirrored switches; Cx beside the switches; a trim plate on each side that returns the reset switch's own strip capacitance to Cs/Cf; the ADC nodes fenced with vss |
| bias | 67.5 x 129.2 um | each mirror in one row with the diode that it copies, the fast-mode replica beside the replica that it copies, each level diode beside the cascode that it biases, the filter capacitors as cap_cmim, the rppd resistors with one bend |

The reference manual of the stage, with its pins, timing, power-up order, operation and
characteristics over the corners, is doc/datasheet.rst. The design choices and every failure met
on the way are in doc/design_notes.rst, the review of the plan and of the first cut, with the
bench that covers each finding, in doc/design_review.rst, and the runs at the crossings beyond
the five corners in doc/crossings.rst.

## Verification

The benches in benches/ are plain ngspice decks. Their post scripts turn the waveforms into
figures with the measurement package `notaboost` (THD and signal-to-noise ratio of a coherent
record, settling error and time, fitted time constant, supply current, loop gain by Tian's method,
phase margin, DC transfer gain), which is tested by `make test`.

The package also holds the model of the stage, notaboost/model.py: one side of the amplification
phase as node equations, with the static gain error against output level, slewing, the switch
resistance in series with Cs, the second pole, the booster doublets, the ADC capacitor starting at
the previous sample, and the noise as kT/C plus the .noise terms. Its tests compare it with the
closed forms of single-pole, two-pole, doublet and slew-limited settling. The model bench,
benches/model.py, simulates the blocks that set its parameters at each corner, runs it on a
4096-point record for the dynamic range, and at tt, where the agreement is judged, compares its
settling time with the transistors' own settle run.

| Bench | What it runs | View of the core |
|---|---|---|
| settle | full-scale steps, one long amplification phase, offset at zero input | extracted |
| thd | a coherent 2 Vpp tone through the clocked stage | extracted |
| dcgain | DC sweep of the output level under the DC law of the capacitive nodes | extracted |
| noise | kT/C of Cs and Cf and .noise in both held phases, with the main loop cut outside the core | extracted |
| startup | a supply ramp, then the 20th sample against the 30th | extracted |
| model | the model's block runs (core, sampler, dcgain, booster loops, noise), the model, and at tt settle | extracted; booster loops on the schematic with the drawn capacitance |
| headroom | vds - vdsat of the cascodes, booster outputs and booster tails at -1, 0 and +1 V | schematic, with the extracted bias generator |
| loop_amp, loop_samp, loop_boostn, loop_boostp, loop_cm | Tian probes in each loop, both phases held | schematic with the drawn capacitance, with the extracted bias generator and sampler |
| mode_change | four changes of `fast`, both directions, in p1 and in p2, with full-scale steps | extracted |

Every bench but mode_change has a twin with the suffix _fast, which runs it with `fast` high and,
where the stage is clocked, with the 250 ns clocks. The twins of settle, thd and startup include
one body with their 2 MS/s decks and differ only in the mode pin, the clocks and the length.

The benches that hold one phase at DC (the loop benches, noise and the model's block runs) give
the capacitive-only nodes a DC law: Cf shorted, vctl at its refresh level, and the bottom plates
of Cs at the level that the clocked circuit leaves them. Each first runs six clock periods from the
held amplification phase and fails where a held operating point lies more than 10 mV from the
clocked circuit's periodic state, the last period plus a bound on the drift still to come, or
fell back on ngspice's transient method.

Every bench that instantiates a drawn block whole gets its extraction (capacitances, from Magic's
extraction of its GDS), in which layout/fingers.py writes each set of parallel fingers as one device
of m fingers with their total junction areas (`make fingers`), and gives shorted dummies the
junctions that the kit computes from their width, since Magic writes a whole net's Metal1 area on
one of them. That is the same circuit with a
quarter of the core's devices, and the transient benches run about three times faster on it. Under
mismatch each merged device draws one width and length offset for all its fingers, as the
schematic's devices do. The bias generator and the sampler are instantiated whole by every bench
that has them. headroom and the loop benches reach inside the core and use its blocks' schematics,
and the loop benches carry the drawn core's capacitance, which benches/core_wires.py types out from
the extraction into benches/core_wires.spice (`make wires-update`); signoff holds that copy equal
to one typed out in the same run. The extraction gives every device ``pre_layout=0``, which drops
the overlap and fringe capacitance that the kit's model estimates for a schematic, so the extracted
core's device capacitance is lower than the schematic's (the input pair's by 30 %). The DC gain
is read with a 10 Gohm shunt on every node, which the operating point needs at the cold corners,
so it is a lower bound, 2 to 6 dB below the unloaded gain.

The stage is signed off by `signoff`, a tool that the project needs and that is installed on the
machine, not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is
signed off. There are four configurations:

| Configuration | What it judges |
|---|---|
| signoff/notaboost.toml | every bench at the five corners and under mismatch, held to the specification, and the project's own headroom row (at least 100 mV); the rows of the fast mode, the project's own, with the limits and corners of the 2 MS/s rows, and the mode change at every corner; the planted faults, each aimed at the shortest row that catches it: the crossed booster and the stuck booster (function_tt), the fast-line pull-up of the wrong polarity (settling_fast), and two aimed at the model (model_agreement): the open NMOS halves of the ADC switches, and an open Cs unit on one side, which is a listed miss |
| signoff/core.toml | the drawn core: DRC, LVS, capacitance extraction and the DC gain of the extracted core at every corner; the planted layout fault |
| signoff/sampler.toml | the drawn sampler: DRC, LVS, capacitance extraction, and each side's charge gain Cs/Cf on the extraction within 0.05 % of the schematic's at every corner (the project's own limit, benches/sampler_ratio.py); the planted p-side unit strapped to the n side's plate beside it, which LVS must catch |
| signoff/bias.toml | the drawn bias generator: DRC, LVS, capacitance extraction, and the worst deviation of every output line from the schematic's in both modes at every corner (the project's own limits, 1 mV and 0.5 %, benches/bias_lines.py) |

What is not met yet is listed in signoff/pending, which CI prints.

The project's own layout checks in rules/ measure two kit rules that every drawn block must keep: LU.b
(every N+ area outside a well within 20 um of a substrate tie) and the space beside wide metal
lines. Their tests type out small layouts that must pass and fail each rule.

| Command | Action |
|---|---|
| `make` | the core's layout, then the settle bench of the whole stage at tt, figures printed |
| `make layout` | build/gds/core.gds, sampler.gds and bias.gds from layout/core.py, sampler.py and bias.py |
| `make extraction` | Magic's extraction of each drawn block, matched with its schematic, into build/extracted |
| `make fingers` | those extractions with each set of parallel fingers as one device, into build/fingers, which the stage's benches simulate |
| `make wires` | the drawn core's capacitance for the loop benches, typed out into build/wires; `make wires-update` copies it to benches/ |
| `make test` | tests of the measurement package and of the layout checks |
| `make rules` | the layout checks on the three layouts |
| `make check` | everything CI runs: layout, tests, layout checks, `signoff run` on every configuration, the pending list |
| `make views` | noise and the model of both modes at every corner on the schematics of every block, outside CI, into build/views |
| `make datasheet` | the tables and curves of doc/datasheet.rst from the run in build/signoff/notaboost, and from build/views where `make views` has run (needs matplotlib) |
| `make crossings` | each block's shortest bench of both modes at the six crossings of crossings/crossings.toml, and thd of both modes under mismatch at ff_cold and ff_hot, outside CI; writes doc/crossings.rst |

CI runs `.ci/run`, which installs the Python packages it uses and calls `make check`. It needs
ngspice, KLayout's Python module, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff` on the path.
