Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it
(headroom, range, stability and start-up at the worst corner, with real loads, and the CPU time
of the longest run). The table keeps each fault that could be shown, the fix taken and the
bench or run that covers it. Cases 12 and 13 came from a second reading of the plan against the
specification, and cases 14 to 18 from a review of the first cut, whose reviewer probed its
operating points at every corner. Cases 19 to 22 came from a reading of the drawn core, its
benches and the model, and cases 23 to 27 from a reading of the fast-mode plan against the landed
cells and the kit's model parameters. Cases 28 to 32 came from a review of the landed fast mode,
whose reviewer probed its suspects with short runs on the schematic and measured the time of every
bench at tt. Case 33 came from drawing the sampler to the plan.

Where a cover names a bench, it is a bench of ``signoff/notaboost.toml`` and is judged at every
corner of that configuration unless its row names fewer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - AC, loop and noise benches that hold the summing nodes and vctl at fixed DC values
       leave the loops open at DC. A 140 uV error on yp - yn times 1e5 rails the outputs, so
       every margin, noise figure and gain would be taken at a railed point.
     - high
     - Capacitive-only nodes get the circuit's own DC law: Cf is held at zero and vctl at the
       output common mode plus vbcm - vcm, each by a transconductance behind a lowpass that is
       open in every small-signal run and in the transient. Every loop bench and the noise bench
       compare their operating point with the outputs of their own clocked transient and fail
       beyond 10 mV, and fail where a held-phase operating point fell back on ngspice's transient
       method. The DC gain is read from a DC sweep under the same law, which fails if the outputs
       leave their set level by 10 mV or the common mode leaves vcm by 50 mV.
     - loop_amp, loop_samp, loop_boostn, loop_boostp, loop_cm and noise (``opcheck_mv``),
       dcgain and headroom (``placement_mv``), dcgain (``cm_shift_mv``)
   * - 2
     - At 85 C with bcs capacitors the noise reaches 84 to 88 uV against 85 uV once the Cf
       reset noise, the p1 noise held on Cin and a realistic gamma NF are counted.
     - high
     - Sinks and top sources at 0.4 V effective voltage, a permanent Cx of 0.5 pF a side, and
       the ff_hot corner (85 C, 3.0 V, bcs) in the configuration.
     - noise at ff_hot
   * - 3
     - A noise bench with only the p2 .noise and kT/Cs passes the case of 2 while the estimate
       fails.
     - medium
     - The noise bench sums four terms: kT/C of Cs and of Cf (divided by the gain) at the
       corner's temperature and measured capacitance, the p2 .noise held on the ADC capacitor,
       and the p1 .noise at the ota inputs scaled by Cin/Cs. Cin is the measured input
       capacitance of the ota; the switch parasitics on yp are not yet counted in it.
     - noise (``cs_uv``, ``cf_uv``, ``p2_uv``, ``p1_uv``)
   * - 4
     - At ss_hot the saturation voltage of sinks and top sources grows by 1.16 times, so with
       the folding nodes at 0.45 V and spp at VDD - 0.4 V they reach triode and the gain falls
       about 10 dB.
     - high
     - vcm at 1.5 V, folding nodes near 0.6 V and spp near VDD - 0.6 V, both set by replicas in
       the bias generator (the weak cascode-gate diodes).
     - dcgain at ss_hot and ff_hot
   * - 5
     - A sampling-phase loop opened at Sres leaves Cf across the cut, so most of the feedback
       bypasses the probe.
     - medium
     - Both main loops are opened between the summing nodes and the ota input pins.
     - loop_amp, loop_samp
   * - 6
     - Sample 20 against a later sample of the same run reads 0 % when the stage is stuck.
     - medium
     - The startup bench first requires its reference sample (the 30th, 5 us after the 20th) to
       show a working stage (gain 3.98 to 4.02 from it and the sample before, output common mode
       within 50 mV of vcm) and otherwise reports sample 20 against four times its input.
     - startup (``working``, ``gain_late``, ``cm_error_late_mv``); tests/test_startup.py, whose
       synthetic stuck record must fail; the planted fault tests/faults/boostn_stuck.patch, whose
       booster common-mode loop turns positive, is caught by dc_gain
   * - 7
     - The slewing budget ignored the ADC capacitor starting at the opposite full scale.
     - medium
     - The settle bench alternates full-scale inputs, so each amplification phase starts with
       the ADC capacitor at the opposite value.
     - settle, and the model, whose every amplification phase starts with the ADC capacitor at
       the previous sample (model_agreement)
   * - 8
     - A THD record that starts before the SC CMFB has settled drifts in common mode.
     - medium
     - The thd bench starts from a settled common mode held by the dc law at its operating point,
       warms up for 6 periods, and fails if the output common mode held on the ADC capacitors
       moves by more than 10 mV over the record.
     - thd (``cm_drift_mv``)
   * - 9
     - vcm present before VDD forward-biases the p+ diffusions of the switches at vcm.
     - medium
     - The startup bench ramps vcm, the input and iref with VDD, and the clocks' high level
       follows VDD. The datasheet must state that VDD comes up first.
     - startup
   * - 10
     - A booster window up to 150 MHz breaks its own bound at ss_hot.
     - low
     - Window 60 to 130 MHz, booster margins measured with the main loop in p2 and in p1.
     - loop_boostn, loop_boostp (``fc_p1_mhz``, ``fc_p2_mhz``, worst margin of both phases)
   * - 11
     - Cin was budgeted at 0.3 pF.
     - low
     - Cin budgeted at 0.45 pF with the input pair at L = 0.5 um. The noise bench prints the
       measured ota input capacitance (``cin_pf``).
     - settle and loop_amp at ss_hot
   * - 12
     - Settling is never judged on the extracted core. Drawn wires that double the capacitance
       on gcnp and gcnn halve the booster bandwidth towards the closed loop, and its doublet
       slows settling while every row still passes, since extraction cannot change DC gain.
     - high
     - The core is drawn and listed with its layout in signoff/notaboost.toml, so the settle
       bench itself runs on the extracted core with the schematic bias and sampler and is held
       to 0.025 % at 200 ns at all five corners.
     - settle, dcgain, thd, noise and startup in signoff/notaboost.toml simulate the extracted
       core with the schematic bias and sampler at all five corners; signoff/core.toml holds the
       extracted core's own dc gain
   * - 13
     - Gain and THD read from the output while Sadc is closed do not see the charge that Sadc
       injects into the ADC capacitor when it opens, which is what the converter samples.
     - medium
     - settle.gain and every THD sample are read from adcp - adcn 10 ns after p2 falls, once
       Sadc is fully open and before the next p2. The settling error at 200 ns is still read
       while Sadc is closed, against the final value of the long phase.
     - settle, thd
   * - 14
     - The cascode gate levels came from weak diodes that do not track temperature. At ss_hot the
       pmos cascodes were in triode at +/-1 V output and boostp kept no margin on its output
       cascodes, so the dc gain fell from 125.5 dB at 0 V to 116.3 dB at +/-1 V, and no row could
       show why.
     - high
     - The folding-node and cascode-source levels come from 10 uA through rppd under diodes at the
       cascodes' density; both boosters hold their folding nodes with a diode on a triode device;
       the pmos cascodes, top sources and tail were widened to fit the rppd spread.
     - headroom (``cascode_mv``, ``boost_out_mv``, ``boost_tail_mv``), held by the project's own
       row ``headroom`` to 100 mV at every corner, and at the crossings
   * - 15
     - Noise at 85 C with bcs capacitors missed by 4 to 5 uV (89.4 uV at ff_hot), because the sinks
       and top sources raised the ota noise factor and boostn, Sxy and Sbb added noise of their own.
     - high
     - A circuit change: 1.5 times the ota current with Cx at 2.0 pF and Cc at 0.3 pF, 2 um sinks
       and top sources, a wider input pair, lower-noise boosters, and Sxy and Sbb four times
       wider. The estimate of each term is unchanged.
     - noise on the extracted core at every corner, and at ss_bcs_hot among the crossings
   * - 16
     - The settle bench measured its long phase while the switched-capacitor cmfb was still
       pulling the outputs in from an .ic of vctl.
     - medium
     - The operating point holds vctl at its law through a lowpass transconductance that the
       transient leaves constant, so the stage starts settled; settle fails when the long phase's
       common mode is more than 10 mV from the level of the period before it.
     - settle (``cm_error_mv``)
   * - 17
     - The closed loop was slower than the loop gain's crossover predicted, because the
       resistance of Sxy and Sbb adds R Cs to the time constant.
     - medium
     - Recorded with the project's own runs in the design notes; Sxy and Sbb are four times wider,
       and the model measures the resistance of Sxy and half of Sbb at each corner and carries it
       in series with Cs.
     - settle (``tau_ns``), model (``r_series_ohm``, model_agreement)
   * - 18
     - Settling to 0.01 % at 150 ns missed at ss_hot (0.017 %).
     - low
     - Follows from case 17.
     - settle (``error_stretch_pct``), the settling_stretch row
   * - 19
     - THD was never run where its worst corner and mismatch meet. Its error comes from the kick
       of Sadc against half-size dummies, whose split moves with the corner, yet the mismatch run
       was at tt only and the crossings left thd out, so the skewed processes never ran it.
     - medium
     - The crossings script runs thd at sf_hot, sf_cold, fs_hot and fs_cold, and with five
       mismatch samples at ff_cold and ff_hot, keeping every result with its failures.
     - ``make crossings``, doc/crossings.rst
   * - 20
     - No loop margin was taken on the drawn core. The loop benches wire the stage from the
       blocks' schematics, and the booster outputs and their common-mode nodes gain 10 to 25 %
       of drawn load. The extracted ota input also read 0.39 pF against 0.49 pF, with the cause
       not found.
     - medium
     - The cause is the extraction's ``pre_layout=0``, which drops the devices' overlap and
       fringe capacitance (design notes). The loop benches carry every extracted capacitor of
       the core, typed out by benches/core_wires.py, with the blocks' inner nets reached by
       hierarchical name, and signoff holds the copy equal to a fresh one. The bias generator
       carries estimated wire loads.
     - every loop bench in both modes; the rebuilt check of benches/core_wires.spice; the noise
       bench prints cin_pf
   * - 21
     - The DC gain of 120 dB and more was solved at the configuration's reltol of 1e-4 and a
       vntol of 1 uV, while the input moves by about 40 nV between sweep points.
     - low
     - The dcgain deck solves at reltol 1e-6 and vntol 0.1 nV; at ff_cold reltol 1e-7 gave the
       same gain, and the loose figures were within 0.4 dB.
     - dcgain and dcgain_fast; design notes
   * - 22
     - The CMFB-steered sink fingers were not common-centroid (fnp four in the left device and two
       in the right, fnn the reverse).
     - low
     - Three and three at both ends of each side. The layout script refuses to write a core whose
       matched halves differ in finger count or centroid by more than 0.5 um.
     - ``make layout``, LVS in signoff/core.toml, the offset row
   * - 23
     - Fingers switched onto running bias lines take their gate charge from them. vbp would step
       about 0.22 V and recover with a time constant near 360 ns, and steered sinks added on vctl
       would lift the output common mode by up to 0.36 V.
     - high
     - The added fingers have lines of their own (vbpf, vbnf), each from its own diode and held
       at its rail while off; the mirror that feeds vbpf is steered, never switched; the steered
       sinks stay six fingers a side; the replica's cascodes take their gates through local
       filters.
     - mode_change at every corner, printing vbp, vbcm, vctl, nlev and the output common mode
       each period
   * - 24
     - A mode-change row against four times the input fails without any change, since gain error
       and offset alone reach 0.04 % at full scale, and a 2 MS/s stage kept on 250 ns clocks
       could never pass.
     - high
     - The third conversion after a change is judged against the same input's settled
       conversion later in the same run, under the start-up bench's guard on gain and common
       mode, and the period changes with the pin.
     - mode_change; the planted fast-line pull-up of the wrong polarity, which settling_fast
       catches
   * - 25
     - 1.5 times the current raises the moderately inverted pair's gm only 1.27 times, so the
       fast mode would settle near 110 ns against 115 ns.
     - medium
     - The fast mode doubles the ota's currents.
     - settle_fast (``settle_ns``, ``tau_ns``), the model in fast mode
   * - 26
     - A row on the side-to-side Cs/Cf match of a drawn sampler cannot be shown by a nominal
       extraction, and a row on nlev and plev passes with the wrong diode.
     - medium
     - The sampler's row is each side's Cs/Cf on the extraction within 0.05 % of the schematic's,
       the side-to-side match is stated in the datasheet from the kit's mismatch law (sigma 0.061 %
       for the difference of the ratios), and layout/sampler.py refuses an array whose capacitors
       miss its centroid. The bias generator's row is the worst deviation of every output line from
       the schematic's in both modes, which moves with the diodes' widths.
     - ratio in signoff/sampler.toml, lines in signoff/bias.toml, at every corner; headroom and
       headroom_fast on the bias generator's extraction
   * - 27
     - Wider cascodes load the boosters, so boostp's crossover falls below 60 MHz and boostn's
       toward it.
     - low
     - boostn's compensation fell from 54 to 12 fF, which puts it at 62 to 86 MHz in both modes
       with the drawn load. Three resized boostp cuts reached the window and broke the held
       operating points at ss_cold, so boostp keeps its cut and crosses at 30 to 48 MHz, above
       the closed-loop bandwidth, with 77 to 80 degrees; the window stays listed as not met.
       Every 2 MS/s row runs again on the changed stage.
     - loop_boostn and loop_boostp in both modes, with the drawn capacitance; signoff/pending
   * - 28
     - In the held amplification phase the bottom plates of Cs have no DC path, so the held
       fixture's node shunt pulled them to 0 V, and Sbb, which sits inside the amplification loop,
       was held with its PMOS off in every p2 ac and noise run, while the operating-point check
       compared only the outputs and vctl.
     - low
     - A DC law holds the bottom plates, in the amplification phase only, at the level that the
       same deck's transient reaches at the end of that phase, 70 to 160 mV above the input
       common mode because of the switches' channel charge. bp and bn join the check.
     - loop_amp, loop_samp, loop_boostn, loop_boostp, loop_cm and noise in both modes
       (``opcheck_mv``)
   * - 29
     - The 4 MS/s rows skipped ss_cold, the worst corner of three 2 MS/s rows, with a written
       reason that said the other corners bound them.
     - low
     - Every 4 MS/s row runs at the corners of its 2 MS/s row, mismatch at tt.
     - every row of the 4 MS/s mode in signoff/notaboost.toml
   * - 30
     - The extraction drops the devices' overlap and fringe capacitance, so the extracted core
       flatters the noise and dynamic-range rows against the schematic.
     - medium
     - The datasheet gives noise and dynamic range of both modes on both views at every corner,
       with the margin on the worse one.
     - noise, noise_fast, model and model_fast in CI on the extraction, and on the schematics
       by ``make views``
   * - 31
     - boostp crosses at 30 to 48 MHz, below the 60 MHz floor of the booster window, and the
       resized cuts were rejected before the 1 Gohm fixture shunt that later made every held run
       converge.
     - low
     - Cut 2 and the 60 uA vbpf diode were screened again with the present fixture. Cut 2 meets
       the window (67.7 to 106.8 MHz) and every other row but loses held operating points at
       ss_cold, where the amplification phase converges only by source stepping for every boostp
       tried; the diode loses the noise bench's sampling-phase operating point at ss_cold. Both
       are rejected, and the window stays listed as not met.
     - loop_boostp and loop_boostp_fast (``fc_p2_mhz``); signoff/pending
   * - 32
     - CI took 70.8 minutes on 8 cores, most of it in thd, the model, start-up and the held-phase
       decks, whose 5 us transient at a 0.2 ns step only checks the held operating point.
     - medium
     - Cheaper runs with every row, corner, sample and planted fault kept: a six-period check
       transient at a 5 ns step whose remaining drift is bounded, thd and mode_change at 2 ns,
       start-up at 5 ns with a reference sample 5 us after the early one, the model's own settle
       run only at tt, both booster slips aimed at function_tt, and the extracted core simulated
       with each set of parallel fingers as one device, which cut a thd run from 720 to 263 s.
       The clean-clone CI run of commit 7a8010d took 29.5 minutes.
     - the time of the clean-clone CI run, in the README; the before and after figures of each
       cut in the design notes
   * - 33
     - The plan draws Cs and Cf in 1 pF units, so each side's Cf is a single unit, and the two
       Cf units can't both sit at the array's centre. The check that every capacitor shares the
       array's centroid could never pass.
     - medium
     - The units are 0.5 pF: eight for each Cs and two for each Cf, in four rows of five with a
       dummy ring, the Cf units in the centre column. The area of each capacitor, and so its
       mismatch, is unchanged.
     - layout/sampler.py's centroid and unit-count check, ratio in signoff/sampler.toml
