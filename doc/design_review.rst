Design review
=============

The architecture was read against the specification before any circuit was drawn, with concrete cases worked through at the worst corner. The table keeps each fault that was shown, how the design answers it, and the bench or test that covers it. Bench names are those of ``signoff/tsense.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - At the 100 kHz clock of transistor runs, an 8 us recharge rounds to one cycle or none, shorter than the two-stage synchroniser, so the ground phase starts while the synchronised comparator output still shows the bias-phase edge. Settle has the same hazard against comparator start-up.
     - high
     - Settle lasts ceil(64 us x CLOCK_HZ) + 3 cycles and Recharge at least max(ceil(8 us x CLOCK_HZ), 4) cycles, and each ends only once the synchronised comparator output is low. A high synchronised output at the release of pre_n sets ``fault``.
     - ``ctrl_bench`` (tests/ctrl, cases at 32 MHz and 100 kHz, with an edge late in Recharge); the ``sensor`` bench counts ``fault`` in ``faults``.
   * - 2
     - With 0.26% trim steps the most negative shift reaches only -11.3 to -12.0 C, and at 0.33% the largest step exceeds 1 C, because the reading scales as 1/VBIAS.
     - high
     - 32 fine units of 0.29% of the nominal VBIAS, code 15 nominal, codes 16 to 31 raise VBIAS.
     - ``trim`` bench (rows trim_low, trim_high, trim_step).
   * - 3
     - ngspice's default gmin of 1e-12 S across the sense-node junctions is comparable to M1's current near 27 C.
     - high
     - gmin = 1e-18 S in the [spice] options of every bench. The operating point also needs abstol = 1e-18 A (see the design notes).
     - ``leak`` bench (rows sense_leak_25 and sense_leak_sweep).
   * - 4
     - At 125 C the drain junction of M1 leaks a few percent of M1's channel current at Vgs = 0 and compresses L, which the trim at 27 C does not remove.
     - high
     - M1 shares one drain between two fingers, and the precharge PMOS is sized so that its p+ drain junction leaks the same current into sense as M1's n+ junction leaks out. Matching the two in geometry, as first planned, does not cancel them in this kit (see the design notes).
     - ``leak`` bench from 25 to 125 C on every corner (rows sense_leak_25, sense_leak_sweep), on the extracted cells.
   * - 5
     - At 125 C on ff the synchroniser latency, count truncation, VBIAS drift and trim residual add to 3.5 to 4.2 C against 3 C, with no line for noise.
     - medium
     - The fixed latency is subtracted from both counts, t_bias at 125 C on ff stays near 0.3 ms, and the budget gained lines for drift, noise and gate leakage.
     - ``delay`` bench (row delay_margin); the model's trim1_error row comes with the model and stands in signoff/pending.
   * - 6
     - The whole sensor at -40 C runs 1e6 to 2e6 controller cycles, which with an analog clock and a divider of thousands of units would run for hours.
     - high
     - The clock is an XSPICE d_osc in the event domain, the divider has 79 resistors, and a 0.1 s slice at -40 C was timed before the sensor bench was set.
     - Timed slice in the design notes; CI prints its own run time.
   * - 7
     - A divider of thousands of identical units is large, and the heads of short units, which carry no temperature coefficient in the kit, drift VBIAS by about 0.1%.
     - medium
     - Two-level string: long coarse units and 32 identical wide fine units, with the bottom section lengthened so that the head effects of the two sections cancel.
     - ``trim`` bench prints ``drift_ppm`` of VBIAS/vref from 25 to 125 C.
   * - 8
     - At 125 C on ff the off pull-down on the M1 gate leaks 0.3 to 3 nA into the tap and moves VBIAS by up to 280 uV.
     - medium
     - A long pull-down (L = 4 um) and a small transmission gate, loaded by a 0.2 pF hold capacitor.
     - ``gatemux`` bench at 125 C on every corner (row gate_error, at most 25 uV).
   * - 9
     - At ff_hot with the 100 kHz clock, t_bias lasts only a few cycles, and a tolerance of several cycles would let a late or half-rate counter pass.
     - medium
     - faults compares each count with ceil(t_edge x CLOCK_HZ) plus the fixed latency within one cycle, or one mantissa step once the exponent has grown. t_bias at 125 C on ff is near 30 cycles at 100 kHz.
     - ``sensor`` bench (row function_corners); tests/test_measure.py holds a late and a half-rate counter.
   * - 10
     - The trim bench converted each tap with T_K x (VBIAS_mid/VBIAS - 1), which holds only for a readout curve without an offset term. With a fitted offset the true shift at code 31 is smaller, and trim_low could pass on the bench while the product misses -12 C.
     - high
     - Each code's shift is f(L27 x VBIAS_code/VBIAS_mid) - f(L27) with the shipped readout curve f and its L at 27 C, and the step was widened from 0.28% to 0.29%.
     - ``trim`` bench through ``benches/trim_post.py``; tests/test_trim_post.py checks that an offset term shrinks the shift.

A second reading of the first circuit and of the revised plan found six more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 11
     - A comparator that never fires (a dead bias, an open threshold tap) at 85 C let the bias phase pass 10 s, and the controller returned under-range without fault, the same word as a good die at -40 C. Firmware would then not derate a hot spot.
     - high
     - A bias phase that passes 10 s sets ``fault`` beside ``under_range``. In the operating range only the ground phase can pass 10 s, because the bias phase ends within 7 s at -40 C on every corner, at any supply and over mismatch.
     - ``ctrl_bench`` case ``dead_comparator`` at 32 MHz and 100 kHz; ``cold`` bench prints ``bias_end_s`` at -40 C (row cold_bias_end, at most 8 s); row cold_bias_supply.
   * - 12
     - The sense-leak rows sat at 25 and 125 C, where the junction match crosses zero, while the worst point lies near 95 to 105 C. A small change of either junction in the layout could pass both rows and still miss 0.3% inside the range.
     - medium
     - The ``leak`` bench sweeps 25 to 125 C in 10 C steps and is judged at its worst point, with the 25 C point held to 0.1%.
     - ``leak`` bench (rows sense_leak_25 and sense_leak_sweep) on the extracted cells, and in the configuration of the leakage device. The ``model`` bench takes the net non-gate current from the same sweep range (its ``channel`` block run, -40 to 125 C) into every reading, so trim1_error sees the worst point wherever it lies.
   * - 13
     - The model's one-point trim could pick the code separately at each supply and so trim away the supply shift.
     - medium
     - One code, chosen at 27 C and 1.8 V, is held at 1.62 and 1.98 V.
     - ``model`` bench (trim1_error, trim2_error), whose block runs are made at 1.62, 1.8 and 1.98 V at every process corner; tests/test_model.py case ``test_supply_dependence_survives_one_code`` (L that moves by 0.4% with supply reads more than 1 C off with one code, and within 0.6 C with a code chosen at each supply).
   * - 14
     - In the ground phase at 125 C on ff the off transmission gate leaks into the M1 gate through the pull-down. The first circuit shows under 1 uV, but no row guarded it.
     - low
     - Own row on the ground-phase gate offset.
     - ``gatemux`` bench (row gate_ground, at most 25 uV at 125 C), in the core configuration and in that of the gate multiplexer. The ``model`` bench takes the gate error of both phases from its ``gate`` block run at every temperature and supply, and the multiplexer's settling after each switch from its ``release`` run.
   * - 15
     - The trim bench loaded the divider with stand-in devices instead of its next stages.
     - low
     - vbias is loaded by the real gate multiplexer in the bias phase with the leakage device on its output, and vthr by the real comparator.
     - ``trim`` bench.
   * - 16
     - The whole sensor at -40 C on ss covers about 17 s at about 190 CPU seconds per simulated second, so CI ran 34 to 43 minutes against an aim of 30, and the extracted cells add nodes to every time point.
     - medium
     - The run's time with the extracted cells is recorded in the README, and its cost is to be cut without loosening any check if it passes 60 minutes. In CI run 3 it took 39.5 minutes and the whole of CI 43 minutes, so no cut was needed. In CI run 4, with the model bench running three ngspice processes for each corner beside it, it took 51.8 minutes and the whole of CI 64 minutes. The model bench now takes a quarter of the cores, and in CI run 5 the -40 C run took 49.7 minutes and the whole of CI 65 minutes. With the cold range the sensor converts at -40 C in about 1.8 s of phases on ss, and in CI run 6 (commit c929615) the whole of CI took 42 minutes and 192 CPU minutes.
     - CI prints its run time; the design notes keep the timed slice.
   * - 17
     - At 125 C the precharge switch's p+ junction and M1's n+ drain each carried 7 to 12% of M1's channel current at Vgs = 0, and the net sense leak held only by their cancellation. The kit's junction models have no corner.
     - critical
     - M1 is 2.5/0.5 um fingers (1.4 times the current of 1 um on the same drain), Cs grew to 1.42 pF to keep the discharge times, and the cold fingers' drains stay off sense. The precharge and width switches are thick oxide, and an hvt junction keeper on sense carries the p+ junction of the balance. The 3% aim is not reached: three attempts are recorded in the design notes (section Junction share on sense).
     - ``leak`` bench prints each junction's share (row junction_share, open in signoff/pending with its figure). The model figure with each junction scaled by 0.7 and 1.3 belongs to the model work in both ranges and is not built yet.
   * - 18
     - With vref absent both phases end together and the macro returned done with L near 0 and no fault.
     - high
     - ``fault`` when t_gnd/t_bias is below 4 or above 128, on the raw cycle counts.
     - ``ctrl_bench`` cases ratio_low, ratio_high and ratio_inside; ``sensor_novref`` bench at ff_hot (row no_reference_fault). The model's shift per 1% of vref and the datasheet's reference rules belong to the model and datasheet work.
   * - 19
     - A VDD 10 mV lower at the second release than at the first moves the reading by 0.6 to 1.0 C.
     - medium
     - The principle stays; the model's shift per 10 mV of VDD step and the datasheet's rule belong to the model and datasheet work.
     - None yet.
   * - 20
     - Cs's and the hold capacitor's top plates lie under open metal 5, so a route across them couples onto sense and gate.
     - medium
     - A vss shield on metal 5, drawn with the cells; part of the work that draws every analog block.
     - None yet.
   * - 21
     - With vdd off and vref on, the divider's switch is fully on and draws about 1 uA from the reference.
     - medium
     - Part of the work that draws the divider and mends its power domains.
     - None yet.
   * - 22
     - VBIAS/vref comes from resistors of unlike width, balanced against heads that the kit gives no temperature coefficient.
     - low
     - Part of the work that draws the divider.
     - None yet.
   * - 23
     - The cold bench counted an edge as early only 20 mV above vthr.
     - low
     - The ``cold`` bench measures the comparator's static trip point at the run's own vthr in the same run, with its hysteresis switch held off as it stands before the edge, and counts an edge as early 2 mV above it.
     - ``cold`` bench (row cold_discharge); tests/test_core_post.py case test_cold_window_follows_the_trip_point.
   * - 24
     - The noise estimate leaves out M1's drain noise, and the trim points are taken without noise.
     - low
     - Belongs to the model work in both ranges.
     - None yet.
   * - 25
     - The model's tests have no known answers for the noise path, trim2, resolution or the delay.
     - low
     - Belongs to the model work in both ranges.
     - None yet.
   * - 26
     - ``make fit`` fitted one view while the curve's generator line named another.
     - low
     - ``make fit`` now runs the normal range from 25 to 125 C and the cold range from -40 to 20 C at tt and writes the view of each bench into its output and into the curve's ``view`` field.
     - tsense/readout_curve.json (``view``).
   * - 27
     - A bottom plate simply left floating in the cold range is driven below vss as sense falls, clamps on a junction, and Cs rejoins sense.
     - high
     - The plate is precharged to vdd with sense in the cold range and released with pre_n; the range changes only while pre_n is low.
     - ``ranges`` bench changes the range inside the precharge and prints the plate's lowest level (row plate_low); planted fault plate_left_floating; ``ctrl_bench`` monitors that range_cold changes only with pre_n low; ``leak`` bench in the cold range (row cold_leak_sweep).
   * - 28
     - Capacitance alone gives 6 to 10 times, and extra fingers on sense would stall the ground phase at -40 C and multiply M1's junction share at 125 C.
     - high
     - 24 cold fingers on their own drain node, joined to sense by a transmission gate of thick-oxide 0.42/4 um NMOS and 0.42/0.5 um PMOS devices in the cold range only.
     - ``sensor`` at ss_cold (rows cold_longest_phase, cold_range_chosen, cold_range_faults); ``leak`` bench in both ranges.
   * - 29
     - No T_probe fitted the first rule, because the normal ground phase on ff grows long at the hand-over.
     - medium
     - T_probe of 0.5 ms, chosen from a table of corner runs; the normal ground phase may reach 5 s at the ff hand-over.
     - Table in the design notes (section Probe limit); ``ranges`` bench at 0, 10 and 20 C (row range_agreement).
   * - 30
     - A conversion forced into the cold range at 125 C on ff gives a bias phase of a few comparator delays and a plausible L.
     - medium
     - Any cold-range conversion whose bias phase is shorter than T_probe sets ``fault`` and ends.
     - ``ctrl_bench`` case forced_cold_short; ``sensor_cold`` bench at ff_hot (row cold_forced_hot_fault).
   * - 31
     - Holding the divider switch's gate at vref with vdd off still leaves about 0.3 uA through the string at 125 C on ff.
     - medium
     - Part of the work that draws the divider and mends its power domains.
     - None yet.
   * - 32
     - The plate precharge lifts the bottom plate faster than the precharge switch takes Cs's charge back at a range change, and sense rises to vdd + 0.67 to 0.78 V.
     - high
     - Part of the work on range changes without a kick.
     - None yet. The ``plate`` bench still drives sense from a source.
   * - 33
     - The net sense current at 125 C held only by an n+ drain against a p+ keeper and the keeper's channel, and broke at the mixed corners (-0.51% at fs, +0.41% at sf).
     - critical
     - The keeper is gone. Every junction on sense has a twin of its own kind and geometry on the input of a 2:1 thick-oxide mirror, which returns its current to sense. The leakage cell's configuration has the corners sf_hot and fs_hot.
     - ``leak`` bench of signoff/tsense_leak.toml at five corners (rows leak_sweep, leak_25, cold_leak_sweep, uncancelled_n, uncancelled_p); junction_share stays printed in signoff/pending.
   * - 34
     - On ss and fs the probe hands over between 26 and 35 C, so the trim point lands in either range.
     - medium
     - Part of the work on range changes without a kick.
     - None yet.
   * - 35
     - cold_bias_end and cold_longest_phase are judged at 1.62 V, while every phase is longest at 1.98 V. On ss with mismatch the normal-range bias phase passed 10 s at 1.98 V, so a healthy cold die read as a dead comparator.
     - medium
     - Cs went from 1.42 to 0.82 pF. cold_longest_phase is part of the work on range changes without a kick.
     - Row cold_bias_supply (ss, -40 C, 1.62, 1.8 and 1.98 V, 10 samples). None yet for cold_longest_phase.
   * - 36
     - A planted fault was caught by the longest row (the model) where the leak bench sees it too.
     - low
     - The dropped-keeper fault went with the keeper. Its successor, twin_half_width (M1's twin drawn at half its width), is caught by leak_sweep in the leakage cell's configuration.
     - Planted fault twin_half_width. plate_left_floating still runs two forced conversions.
   * - 37
     - The precharge patches rewritten for the thick-oxide switch had not been run.
     - low
     - Both are rewritten again for the 1.2/10 um switch and its twin.
     - Listed in the README with what each run gave, or as not run.
   * - 38
     - CI used 192 to 214 CPU minutes against an aim of 100.
     - medium
     - Not cut yet. The README records each run's wall and CPU time.
     - CI's own timing line.
   * - 39
     - A shorter M1 spreads L(125 C)/L(27 C) over the corners by about 5.7 C at 125 C after trim.
     - critical
     - M1 keeps 2.5/0.5 um fingers. No other length was scanned at five corners.
     - None beyond the scan in the design notes (section Junction share on sense).
   * - 40
     - No M1 length from 0.15 to 0.25 um brings its drain share to 3% on fs.
     - high
     - Like-kind twins with a mirror carry the cancellation. junction_share stays open with its figure, and the uncancelled shares hold the 3% aim.
     - Rows uncancelled_n and uncancelled_p at five corners over 10 mismatch samples (3 sigma).
   * - 41
     - In deep subthreshold a small mirror fails on mismatch alone, its output's drain-voltage dependence matters as much, and its node settles slowly after power-up.
     - high
     - 4/16 um thick-oxide units in a dummy, input, output, input, dummy row. The output's drain dependence over the swing is part of the gain that the leak bench weighs, and it is shown to fit there rather than cascoded.
     - Rows uncancelled_n and uncancelled_p over mismatch; row mirror_gain in signoff/tsense_mirror.toml; ``powerup`` bench (row mirror_wait).
   * - 42
     - Sizes were reckoned at 1.98 V although the delay margin binds at 1.62 V.
     - medium
     - With Cs at 0.82 pF the delay margin is 580 on ff_hot at 1.98 V, far above 100. No run at 1.62 V on the fast process was added.
     - ``delay`` bench at its corners only.
   * - 43
     - The plan set CI's aim at 45 minutes against the specification's 30.
     - low
     - The aim is the specification's 30 minutes, and the README records each run against it.
     - CI's own timing line.
   * - 44
     - A thin-oxide mirror's own p+ drains shut it off when hot.
     - critical
     - Mirror, twins of p+ drains and reset switch are thick-oxide pfet_g5v0d10v5, with drawn junctions on every device.
     - Rows mirror_channel_85 and mirror_channel_125 (at least 75%) at five corners.
   * - 45
     - After power-up the mirror's gate starts from either side, and from the ON side the error stays above 0.3% of M1 for seconds.
     - high
     - The core's rst_n holds the mirror's gate at vdd through a thick-oxide 0.42/4 um switch and releases it once. The benches start from the operating point long after reset. The switch's junction is not replicated (it is mirrored at one half and metered with the mirror's gain).
     - ``powerup`` bench at -40 (cold range), 27, 85 and 125 C (row mirror_wait).
   * - 46
     - Each recharge kicks the mirror's gate through the output's Cgd, mirrored unequally when the gate's time constant lies between the two phases.
     - medium
     - The output unit is 4 um wide, about 1 fF of drain overlap against Cs's 0.82 pF.
     - None yet. No transient of the core at 125 C has been compared with the DC currents at 1.62 and 1.98 V.
   * - 47
     - The datasheet's error after one-point trim came from an earlier design's run.
     - low
     - Both rows and the plot now come from CI run 10 on the current cells.
     - ``model`` bench (trim1_error).
