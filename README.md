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
made on a clean clone of commit 582fef9 (32.4 minutes on 8 cores, above the 30 minutes that CI
aims at), over the five corners and the mismatch samples. The clean-clone CI run of commit
da23747, which only restructures code of the model, the datasheet script and dcgain_post, gave
the same tables and verdicts in 28.9 minutes.
The verdicts of that run were SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for
signoff/notaboost.toml, where every row is met and the one open item is a planted fault that is
not caught: an open Cs unit on one side, which the model follows and then refuses, listed in
signoff/pending.

signoff labels the stage's rows "on the schematic" because the bias generator and the sampler are
not drawn. The core in them is the extraction of the drawn core wherever a bench instantiates it
whole: the closed-loop gain, settling, supply current, offset, DC gain, start-up, THD and noise
rows come from the extracted core with the schematics of the bias generator and, where the bench
has one, the sampler. The phase margins and the headroom row come from the schematics of the
core's blocks, because their benches reach inside the core. The two rows of the model come from
the model, whose parameters come from block runs on the extracted core and the schematics of the
sampler and bias generator, with the booster loops on the schematics of the core's blocks. The
last row is the project's own, not the specification's.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop gain, full-scale steps, typical corner | at least 3.98, at most 4.02 | 3.9994 |  | tt | 3.9994 | 3.9994 | met on the schematic |
| closed-loop gain, full-scale steps | at least 3.98, at most 4.02 | 3.9985 |  | ff_cold | 3.9985 | 3.9995 | met on the schematic |
| closed-loop gain under mismatch | at least 3.98, at most 4.02 | 3.9982 |  | tt sample 2 | 3.9982 | 4.0013 | met on the schematic |
| settling error 200 ns into amplification, full-scale step | at most 0.025 | 0.000706 | % | ss_hot | 0.00036 | 0.000706 | met on the schematic |
| settling error 150 ns into amplification, full-scale step | at most 0.01 | 0.008114 | % | ss_hot | 0.000441 | 0.008114 | met on the schematic (stretch) |
| supply current including the reference | at most 1.2 | 1.0282 | mA | tt | 1.0282 | 1.0282 | met on the schematic |
| untrimmed differential output offset, one sigma | no limit | 4.1118 | mV | tt, sigma of 8 samples | 4.1118 | 4.1118 | measured on the schematic (stretch) |
| open-loop DC gain, worst of -1, 0 and +1 V differential output | at least 86 | 121.84 | dB | ff_cold | 121.84 | 130.53 | met on the schematic |
| main loop phase margin, amplification phase | at least 60 | 91.06 | deg | ff_cold | 91.06 | 94.43 | met on the schematic |
| main loop phase margin, sampling-phase reset | at least 50 | 77.94 | deg | ff_hot | 77.94 | 80.69 | met on the schematic |
| NMOS-cascode booster loop phase margin | at least 55 | 77.53 | deg | ff_hot | 77.53 | 79.19 | met on the schematic |
| PMOS-cascode booster loop phase margin | at least 55 | 79.74 | deg | ss_cold | 79.74 | 81.9 | met on the schematic |
| main common-mode loop phase margin, worse of both phases | at least 45 | 86.69 | deg | ss_hot | 86.69 | 87.57 | met on the schematic |
| NMOS-cascode booster common-mode loop phase margin | at least 45 | 70.78 | deg | ff_cold | 70.78 | 73.95 | met on the schematic |
| PMOS-cascode booster common-mode loop phase margin | at least 45 | 73.7 | deg | ff_cold | 73.7 | 75.91 | met on the schematic |
| error of the 20th sample after a supply ramp | at most 0.025 | 0.00042 | % | ss_cold | 2e-05 | 0.00042 | met on the schematic |
| THD, 2 Vpp differential coherent tone, 64-point record | at most -70 | -85.61 | dBc | ff_cold | -109.69 | -85.61 | met on the schematic |
| THD under mismatch | at most -70 | -93.92 | dBc | tt sample 5 | -109.54 | -93.92 | met on the schematic |
| THD at the typical corner | at most -80 | -109.69 | dBc | tt | -109.69 | -109.69 | met on the schematic (stretch) |
| input-referred sampled noise, differential rms, estimate from .noise and kT/C | at most 85 | 77.44 | uV | ff_hot | 55.91 | 77.44 | met on the schematic |
| dynamic range on the model, 4096-point spectrum | at least 66 | 67.168 | dB | ff_hot | 67.168 | 69.997 | met on the schematic |
| model settling time to 0.025% against the transistors | at most 10 | 1.7 | % | tt | 1.7 | 1.7 | met on the schematic |
| least vds - vdsat of the main cascodes, booster output devices and booster tails at -1, 0 and +1 V output | at least 100 | 139.7 | mV | ss_hot | 139.7 | 336.5 | met on the schematic |

The drawn core on its own (signoff/core.toml): zero DRC errors, an LVS match, capacitance
extraction, and this row on the extraction with the schematic bias generator.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain of the extracted core, worst of -1, 0 and +1 V differential output | at least 86 | 121.84 | dB | ff_cold | 121.84 | 130.53 | met |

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
| sampler | cells/sampler.spice | Cs, Cf, Cx, the switches and the ADC transmission gates |
| core | cells/core.spice | ota, boostn, boostp and cmfb connected; drawn by layout/core.py |
| stage | cells/stage.spice | core, bias and sampler connected |

The core is drawn by layout/core.py, a KLayout script that places the kit's PCells and wires
them (75.5 x 303.0 um): the input pair is common-centroid in two cross-coupled rows with dummies
at both ends and its own guard ring, the matched sinks, sources and cascodes are interdigitated
with the fast mode's fingers among them, and the CMFB capacitors are unit-matched. The script
refuses to write a core whose ota halves (fnp and fnn, spp and spn, outp and outn) differ in
finger count or centroid. `make layout` writes build/gds/core.gds, which is never committed; doc/core_layout.png is its picture, drawn by layout/png.py. The bias generator and the
sampler are not drawn yet.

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
4096-point record for the dynamic range, and compares its settling time with the transistors' own
settle run.

| Bench | What it runs | View of the core |
|---|---|---|
| settle | full-scale steps, one long amplification phase, offset at zero input | extracted |
| thd | a coherent 2 Vpp tone through the clocked stage | extracted |
| dcgain | DC sweep of the output level under the DC law of the capacitive nodes | extracted |
| noise | kT/C of Cs and Cf and .noise in both held phases, with the main loop cut outside the core | extracted |
| startup | a supply ramp, then the 20th sample | extracted |
| model | the model's block runs (core, sampler, dcgain, booster loops, noise), the model, and settle | extracted core; booster loops on the schematic with the drawn capacitance |
| headroom | vds - vdsat of the cascodes, booster outputs and booster tails at -1, 0 and +1 V | schematic |
| loop_amp, loop_samp, loop_boostn, loop_boostp, loop_cm | Tian probes in each loop, both phases held | schematic with the drawn capacitance |
| mode_change | four changes of `fast`, both directions, in p1 and in p2, with full-scale steps | extracted |

Every bench but mode_change has a twin with the suffix _fast, which runs it with `fast` high and,
where the stage is clocked, with the 250 ns clocks.

The benches that instantiate the core whole get its extraction (capacitances, from signoff's
extraction of build/gds/core.gds); headroom and the loop benches reach inside the core and use
its blocks' schematics, as do the bias generator and the sampler in every bench. The loop benches
carry the drawn core's capacitance, which benches/core_wires.py types out from the extraction
into benches/core_wires.spice (`make wires-update`); signoff holds that copy equal to one typed out
in the same run. The extraction gives every device ``pre_layout=0``, which drops the overlap and
fringe capacitance that the kit's model estimates for a schematic, so the extracted core's device
capacitance is lower than the schematic's (the input pair's by 30 %). The DC gain
is read with a 10 Gohm shunt on every node, which the operating point needs at the cold corners,
so it is a lower bound, 2 to 6 dB below the unloaded gain.

The stage is signed off by `signoff`, a tool that the project needs and that is installed on the
machine, not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is
signed off. There are two configurations:

| Configuration | What it judges |
|---|---|
| signoff/notaboost.toml | every bench at the five corners and under mismatch, held to the specification, and the project's own headroom row (at least 100 mV); the rows of the fast mode, the project's own, at tt, ss_hot, ff_cold and ff_hot with the limits of the 2 MS/s rows, and the mode change at every corner; the planted boostn faults, the fast-line pull-up of the wrong polarity, and two aimed at the model: the open NMOS halves of the ADC switches, and an open Cs unit on one side, which is a listed miss |
| signoff/core.toml | the drawn core: DRC, LVS, capacitance extraction and the DC gain of the extracted core at every corner; the planted layout fault |

What is not met yet is listed in signoff/pending, which CI prints.

The project's own layout checks in rules/ measure two kit rules that the core must keep: LU.b
(every N+ area outside a well within 20 um of a substrate tie) and the space beside wide metal
lines. Their tests type out small layouts that must pass and fail each rule.

| Command | Action |
|---|---|
| `make` | the core's layout, then the settle bench of the whole stage at tt, figures printed |
| `make layout` | build/gds/core.gds from layout/core.py |
| `make wires` | the drawn core's capacitance for the loop benches, typed out into build/wires; `make wires-update` copies it to benches/ |
| `make test` | tests of the measurement package and of the layout checks |
| `make rules` | the layout checks on build/gds/core.gds |
| `make check` | everything CI runs: layout, tests, layout checks, `signoff run` on every configuration, the pending list |
| `make datasheet` | the tables and curves of doc/datasheet.rst from the run in build/signoff/notaboost (needs matplotlib) |
| `make crossings` | each block's shortest bench at the six crossings of crossings/crossings.toml, outside CI; writes doc/crossings.rst |

CI runs `.ci/run`, which installs the Python packages it uses and calls `make check`. It needs
ngspice, KLayout's Python module, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff` on the path.
