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
                                                 │  cmfb (SC)     │        Cx 0.5p a side
                                                 └────────────────┘
 (the n side mirrors the p side; yp drives the ota input inn, yn drives inp)
```

## Results

Figures at the typical corner (tt, 3.3 V, 27 C) on the schematic, from one
`signoff sim signoff/notaboost.toml BENCH --corner tt` run of each bench at commit f7634a7.
Nothing is drawn yet, so no figure comes from an extracted layout.

| Row | Figure | Limit |
|---|---|---|
| closed-loop gain | 3.9999 | 3.98 to 4.02 |
| settling error at 200 ns | 0.00004 % | at most 0.025 % |
| settling time to 0.025 % | 101 ns | |
| supply current, with iref | 0.771 mA | at most 1.2 mA |
| open-loop DC gain, worst of -1, 0, +1 V | 122.3 dB | at least 86 dB |
| phase margin, amplification / sampling | 97.9 / 77.4 deg | at least 60 / 50 deg |
| phase margin, boostn / boostp | 80.8 / 81.0 deg | at least 55 deg |
| common-mode margin, cmfb / boostn / boostp | 86.9 / 65.5 / 71.8 deg | at least 45 deg |
| THD, 2 Vpp differential | -92.1 dBc | at most -70 dBc |
| input-referred noise, estimate from .noise and kT/C | 78.0 uV | at most 85 uV |
| start-up error, sample 20 | 0.0000 % | at most 0.025 % |

The rows that are not met at every corner, and the parts not built yet, are listed in
signoff/pending.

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

## Clocks

The period is 500 ns. p1 is high from 0 to 244 ns, p2 from 250 to 494 ns, with 1 ns edges.
p1e and p2e rise with p1 and p2 and fall 3 ns before them, so the top plates of Cs are released
before the input switch opens, and the ADC switch opens before Sxy and Sbb disturb the output.

## Blocks

| Block | File | Content |
|---|---|---|
| ota | cells/ota.spice | folded cascode, PMOS input pair, NMOS sinks half steered by the CMFB |
| boostn | cells/boostn.spice | PMOS-input folded-cascode booster of the NMOS cascodes, with its own CMFB |
| boostp | cells/boostp.spice | NMOS-input folded-cascode booster of the PMOS cascodes, with its own CMFB |
| cmfb | cells/cmfb.spice | switched-capacitor common-mode feedback, refreshed in p1 |
| bias | cells/bias.spice | wide-swing cascode bias generator fed by iref |
| sampler | cells/sampler.spice | Cs, Cf, Cx, the switches and the ADC transmission gates |
| core | cells/core.spice | ota, boostn, boostp and cmfb connected |
| stage | cells/stage.spice | core, bias and sampler connected |

The design choices and every failure met on the way are in doc/design_notes.rst, and the review
of the plan, with the bench that covers each finding, in doc/design_review.rst.

## Verification

The benches in benches/ are plain ngspice decks. Their post scripts turn the waveforms into
figures with the measurement package `notaboost` (THD of a coherent record, settling error and
time, supply current, loop gain by Tian's method, phase margin, DC transfer gain), which is
tested by `make test`.

The stage is signed off by `signoff`, a tool that the project needs and that is installed on the
machine, not part of this repository. `signoff run signoff/notaboost.toml` simulates every bench
at the five corners and under mismatch and holds each figure to the specification. Its last line
is the verdict, and only SIGNOFF PASS is signed off. What is not met yet is listed in
signoff/pending, which CI prints.

| Command | Action |
|---|---|
| `make` | settle bench of the whole stage at tt, figures printed |
| `make test` | tests of the measurement package |
| `make check` | everything CI runs: build, tests, `signoff run` on every configuration, the pending list |

CI runs `.ci/run`, which installs the Python packages it uses and calls `make check`. It needs
ngspice, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff` on the path.
