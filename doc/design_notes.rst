Design notes
============

Each note records a failure met while the design was built, its cause and the fix. Figures name the bench and corner that made them.

Operating points of femtoampere currents
----------------------------------------

A DC sweep of M1 (nfet_01v8_lvt, W = 1 um, L = 1 um, tt, 25 C) gave a drain current at Vgs = 0 of 0.076, 0.31 or 0.38 pA, depending only on the direction of the sweep, and a subthreshold slope of 43 mV per decade, which is impossible. The cause is ngspice's default abstol of 1e-12 A, which accepts any solution whose currents balance to within a picoampere. With abstol = 1e-18 A and gmin = 1e-18 S every path gives 0.377 pA and n = 1.31. Every configuration sets ``gmin=1e-18 abstol=1e-18`` in its [spice] options, with ``chgtol=1e-18`` (see Charge tolerance at control edges).

Junction leakage does not cancel by geometry
--------------------------------------------

The first design matched the precharge PMOS drain to M1's drain in area and perimeter, so that the p+ junction leaking into sense cancels the n+ junction leaking out. In this kit the two junctions follow different laws. At 125 C the n+ junction of nfet_01v8_lvt leaks about 16.5 pA/um2 of area and 0.3 pA/um of perimeter, while the p+ junction of the PMOS leaks about 0.12 pA/um2 and 7.2 pA/um. A PMOS matched in geometry injects a tenth of the current that M1's drain removes. The net current on sense then reaches 15 to 50% of M1's channel current at Vgs = 0 at 125 C (W = 1 um, L = 1 um), which compresses L by several percent and reads many degrees high. The junction models carry no process corner, while the channel current moves threefold from ss to ff, so the error cannot be fitted away.

The fix matches the two in current: M1 keeps one shared drain for its two fingers (0.725 um2), and the precharge PMOS is an hvt device of W = 1.7 um, L = 1 um, whose drain perimeter leaks the same current at 110 to 125 C. The ``leak`` bench weights the net current by the time that the discharge spends at each voltage, and gives -0.07 to +0.03% at 25 C and -0.02 to +0.02% at 125 C on tt, ss_cold and ff_hot in the second CI run, with at most 0.26% at 105 C on ss (``signoff sim`` with ``--at temp=105``). The bench now sweeps 25 to 125 C in 10 C steps, and on the extracted cells the worst point is 0.261% at 95 C on ss_cold (``signoff run`` of the leakage device's configuration on commit a296fdf). The ratio of the two junction leakages changes by about 10% from 85 to 125 C, which sets that residue.

Gate-induced drain leakage of the precharge switch
--------------------------------------------------

Near the end of each discharge the precharge PMOS has its gate at VDD and its drain at 0.4 V, and gate-induced drain leakage injects up to 32 fA into sense at 25 C on ff at 1.98 V, 0.9% of M1's channel current at that voltage. A check at the end point alone fails the 0.1% budget at 25 C. The weighted figure of the ``leak`` bench is the quantity that moves the discharge time, and it stays below 0.1%, so the design was kept.

Transient step of the core benches
----------------------------------

The first core bench took 15,320 time points and 22 s for a 28 ms bias phase, because ngspice limits the step to tstep when no maximum step is given (tran 2u). A coarse run with a 1 ms step moved the comparator edge by 1.9 us (7e-5 of the phase). Each phase now runs twice: once with a 1 ms step to find the edge, and once with a step of 1/2000 of that phase, which moves the edge by less than 1e-5 of the phase.

Charge tolerance at control edges
---------------------------------

With chgtol = 1e-20 C the core benches on the cold-range cells stopped now and then at the enable edge or at the release of pre_n with "Timestep too small": the monotonic bench at 120 C on tt, monotonic_cold at -35, -30 and -20 C on ss_cold and the ranges bench at 0 C on ss_cold, in the sign-off run of commit ba6ad7f. Each stop named another node, most often the branch of a trim source. Gear integration, abstol = 1e-15 A and trim pins driven without their 1 kOhm each still stopped at the same edge, on a copy of the ranges deck at 0 C on ss_cold. With chgtol = 1e-18 C that deck and copies of the two failing monotonic decks ran through, because the step at the edge is set by the truncation error of the tiny charges inside the devices, which a tolerance of 1e-20 C holds below what the solver resolves. The charge on sense (about 1 pC) is held by reltol, far above either value. Run both ways with the sign-off's own ngspice settings, the ranges deck at 0 C on ss_cold moved t_bias by 2e-5 of itself and t_gnd by 2e-4, about 0.03 C. Every configuration now uses chgtol = 1e-18 C.

Temperature steps in the monotonic bench
----------------------------------------

The first run of the ``monotonic`` bench printed the same L at all 21 temperatures, and its row passed with a smallest fall of 0, because ``reset`` restores the deck's ``.temp`` and so undid ``set temp`` in the loop. The conversion now sets ``option temp`` after each ``reset`` whenever the deck names ``run_temp``, and the smallest fall is 0.029 to 0.030 over the three corners (CI run 2).

Readout curve
-------------

The reading before trim uses T_K = c0 + c1/L + c2/L^2, fitted by least squares to L at the tt corner from the ``monotonic`` bench (normal range, 25 to 125 C in 5 C steps) and the ``monotonic_cold`` bench (cold range, -40 to 20 C). ``make fit`` runs both benches in one ``signoff sim`` and writes tsense/readout_curve.json, with the view that signoff reported, which records the points and the largest residual of the fit. The curve absorbs every error that is the same at all corners, so a reading at tt carries only the residual of the fit.

Controller in d_cosim
---------------------

Four faults were met when the controller first ran beside the transistors.

* ngspice's Icarus bridge keeps one 32-bit word per port, and a wider port hangs the run at its first change. The wrapper therefore has one input vector and three output vectors of 7, 17 and 17 bits.
* The running counts, bridged to analog, forced a time point on every clock and slowed the run about a hundredfold. The wrapper shows the counts only while done is high, and the bench latches them 1 us after done.
* ngspice rejects a time point now and then after the event models have run there. The Icarus shim cannot go back and prints "time reversal" errors, which void the run. The sensor bench uses the Verilator library of the same wrapper (built by vlnggen), whose two-state model without timing takes no note of time, so a repeated evaluation at the same input changes nothing.
* With a maximum step of 100 us or 1 ms the step that ends on a control edge (en or pre_n) fails with "timestep too small". The bench caps the step at 10 us, one clock period.

In ngspice's control language, ``>`` redirects output to a file. Comparisons in ``let`` use ``gt``.

Timed slice at -40 C
--------------------

Before the sensor bench was set, a 0.1 s slice of the whole sensor (core, controller in d_cosim from the 100 kHz XSPICE clock, 10 us step) was run at -40 C on ss at 1.62 V with ``signoff sim`` on a copy of the sensor bench cut to 0.1 s. It took 35.5 s of analysis time, about 355 CPU seconds per simulated second. At -40 C on ss the bias phase itself ends after 6.9 s (``cold`` bench), so the run covers about 17 s before the ground phase passes 10 s, which at that rate is about 100 minutes. With reltol = 1e-3 in the sensor deck alone the same slice took 19.4 s, so the run lasts about 55 minutes, and the bench's ``minutes`` is 100. The same slice with a 100 us step took 20.5 s, but that step fails at control edges (see above).

With the extracted cells the whole sensor at -40 C on ss took 2370 s of analysis for 17.2 s of simulated time in CI run 3 (138 CPU seconds per simulated second), and the whole of CI took 43 minutes, so finding 16 of the design review needed no cut.

Runs at the crossings of the ranges
-----------------------------------

``make crossings`` runs the shortest bench of each drawn cell once on its extraction, outside CI, at three crossings of the ranges: ss at -40 C and 1.62 V with low res and cap, ff at 125 C and 1.62 V with low res and cap, and the same with high res and cap. The slow and cold corner with high passives is ss_cold itself. The ``leak`` bench sets 25 to 125 C itself and the gate multiplexer's rows sit at 125 C, so at the ss crossing those two cells run at the crossing's process, supply and passives but not at -40 C. The figures below come from ``make crossings`` on the drawn cells of commit a296fdf, with the ``delay`` bench of the core run once more by ``signoff sim`` at ff_hot with ``--at vdd=1.62``. Every row is met.

.. list-table::
   :header-rows: 1

   * - Cell and row
     - ss, -40 C, 1.62 V, low res and cap
     - ff, 125 C, 1.62 V, low res and cap
     - ff, 125 C, 1.62 V, high res and cap
   * - tsense_leak, leak_sweep (at most 0.3%)
     - 0.261% (at 95 C)
     - 0.084%
     - 0.084%
   * - tsense_leak, leak_25 (at most 0.1%)
     - 0.025%
     - 0.006%
     - 0.006%
   * - tsense_precharge, precharge_settle (at most 8 us)
     - 0.17 us
     - 0.13 us
     - 0.16 us
   * - tsense_gate_mux, gate_error at 125 C (at most 25 uV)
     - -0.81 uV
     - -1.19 uV
     - -1.19 uV
   * - tsense_gate_mux, gate_ground at 125 C (at most 25 uV)
     - 0.58 uV
     - 0.77 uV
     - 0.77 uV
   * - tsense_comparator, comparator_startup (at most 50 us)
     - 11.0 us
     - 6.7 us
     - 6.3 us
   * - core, delay_margin at 125 C (at least 100)
     -
     - 651
     -

The schematic's crossings, run before the layout, had found one failure: the ``delay`` bench read the threshold at the time of the comparator edge, which rounding put just past the last time point that ``stop when`` kept. The deck reads the threshold at the edge itself (``find ... when``). At -40 C on ss with low res and cap the leak bench gave a net current of -1.3% of M1's, which is outside the 25 to 125 C range of its rows, where the sensor only flags under-range.

Comparator
----------

* An lvt PMOS as the leaker that restarts a collapsed bias loop leaked about 1 uA at 125 C on ff, held the kick node at 0.79 V and drew 13.7 uA. A standard 0.42/0.15 um PMOS leaks 15 nA there and still leaks a hundred times more than the device that clears the kick.
* A first stage with built-in hysteresis (cross-coupled to diode load ratio 1.2) passed its trip point slowly and gave 1.2 us of delay at 125 C on ff. The first stage is now linear (ratio 0.8), and about 5 mV of hysteresis is fed back from the output through a switched 25 nA source.
* An input pair of 4/1 um with 0.25 um2 loads gave an offset sigma of 16.5 mV in a 30-seed mismatch run. The pair is now 8/2 um and the loads 2 um2, for 4.3 mV. The offset cancels in the ratio, but the trip point must stay inside the input range.
* The hysteresis switch at minimum length leaked 15 nA at 125 C on ff and moved the falling trip by 3 mV; it now has L = 1 um. A single 0.42/8 um hysteresis source gave 51 nA through its narrow-width effect, and at L = 20 um ngspice stops with a fatal parameter error at -40 C on ss. A stack of six unit PMOS replaces it.
* At -40 C on ss the operating point of the disabled comparator does not converge (nodes joined only by off devices carry currents far below gmin), and ngspice falls back to a transient operating point. The state it reaches is the correct one (out low, no latch in the loop), and the sensor bench releases the controller from reset only at 200 us, once the circuit has settled from that start.

Divider
-------

* Two bottom units of twice the coarse length over-compensated the heads of the fine units, which carry no temperature coefficient in the kit, and VBIAS/vref drifted by +276 ppm from 25 to 125 C. Three bottom units of 67.3 um bring the drift to +23 to +89 ppm.
* A tap tree of NMOS switches alone pulled VBIAS down by 66 to 85 uV at 125 C through its junctions to vss (-750 to -910 ppm). With the PMOS halves of the transmission gates, whose junctions leak the other way, the two cancel to about +15 uV at every corner.
* With a 0.28% step and the fitted readout curve, the most negative trim shift reached only -12.35 C. The step is 0.29%, which gives -13.19 C, +13.43 C and a largest step of 0.93 C at tt.

Early edges at -40 C
--------------------

The first CI run of the ``cold`` bench counted one early edge at ff at -40 C. The edge came at 1.105 s with sense 0.21 mV above vthr, which is the comparator's own trip point (its falling trip lies +0.18 mV from inm on ff). The bench had counted every edge with sense above vthr at all. An edge now counts as early only with sense more than 20 mV above vthr, a window that holds the comparator's offset (sigma 4.3 mV) and its 5 mV of hysteresis and is far below any spurious trip from the precharged node. The same run gives 0 early edges with the window, and the tests of tsense/measure.py hold a case on each side of it.

Layout
------

The leakage device, the precharge switch, the gate multiplexer and the comparator are drawn by Magic scripts in layout/ from the kit's device generators. The faults below were met while the cells were drawn. Their figures come from ``signoff extract``, ``signoff run --only drc,lvs`` and ``signoff sim`` runs on the layouts as they stood while being drawn, which were not committed, except where a commit is named.

* The stack that lifts M1's drain to metal 4 first had a 0.4 x 0.4 um metal 3 landing (0.16 um2), below the 0.24 um2 minimum area, and failed both DRC decks. The landing is 0.5 x 0.6 um.
* Magic truncates a coordinate given in um to its internal grid, so an edge at 6.075 um landed at 6.070 um and broke a via enclosure. The gate multiplexer's script rounds every coordinate to the 5 nm grid before it paints.
* A script that saved its .mag read the previous geometry back on the next run through ``load``, and shapes that had been removed from the script survived. The scripts write only GDS, and the Makefile empties each cell's work folder before it draws.
* In the gate multiplexer the generator's drain lines (0.23 um) are narrower than a via1 (0.26 um), so every drain-to-track via needs its own metal 1 landing, and the source straps must cover the whole pad to keep 0.14 um of metal 1 spacing.
* The first route of gate ran 0.19 um above the pull-down's gate and coupled 0.31 fF of ``pd`` onto the M1 gate. It now runs higher with a vss line between, and the extracted coupling is 0.07 fF from ``pd`` and 0.06 fF from ``tg``.

* In the comparator's first floor every metal 2 spine ran the full 108 um height at 1 um pitch, which gave 8.4 fF from degen to kick, 12.7 fF from kick to pbias and 6.1 fF from inp to out. The inp to out coupling could kick the sense node by about 11 mV when the output switches, more than the 5 mV of hysteresis. Each spine now covers only its own span, and the inputs and bias nets sit away from kick and the logic nets.
* The diode loads were first split into two 0.5 um fingers each, for an ABBA pattern. In a short ngspice check outside the project, two 0.5 um devices (L = 2 um) carried 1.46 to 1.99 times the current of one 1 um device, because they fall in another model bin, which would change the gain that the cross-coupled pair is sized for. The loads keep single 1 um fingers.
* XMTAIL was a single W = 16 um, L = 4 um device in the schematic, which the models give about four times the current of one 2/4 um unit (its comment said four units). Drawn as eight units it carried eight, and the comparator drew 1.35 uA at tt instead of 0.82 uA. The schematic now has four separate 2/4 um units, as drawn, with two shorted dummy units on each side in the row, and the extracted comparator draws 0.81 uA at tt (``startup`` bench, ``signoff sim`` on the layout of commit a296fdf).
* With the extracted comparator the ``supply`` bench stopped at the enable edge at 1.62 V with "Timestep too small". pbias, falling during start-up, coupled 5.3 fF into nbias, which went to -0.11 V, and en_n coupled into level. The spines were reordered and each row's tracks are assigned in an order that keeps nets that move against each other apart, and the bench runs through at every corner (CI run 3).
* The extracted comparator is slower than the schematic at the slow bias-phase slope, because its first-stage and level nodes carry 20 to 30 fF of wiring against a few fF of junction. At tt and 125 C the ``delay`` bench gives 213 ns on the schematic and 952 ns on the first extraction (bias_to_delay_ratio 2818 and 658). Reordering the tracks brought the extraction to 708 ns (ratio 885 in CI run 3, on the layout of commit a296fdf), so the row holds with a wide margin, but the design target of 1000 comparator delays in the bias phase (Leakage-ratio temperature sensor: architecture, section Budgets) is missed. The ``model`` bench puts the reading shift that the delay causes at 125 C at 0.13 to 0.18 C (CI run 4), inside the 0.2 C that the error budget gives it. The remaining delay is the time that the small second-stage current takes to lift level through its wiring, which a tighter floor of the second stage would cut.

In the extraction of commit a296fdf the sense node carries 46 fF of wiring and plate-edge capacitance to vss beside the 0.98 pF capacitor, so both discharge times are about 4.7% longer than on the schematic. L cancels it. The extracted drain junctions of M1 (0.725 um2, 5.58 um) and of the precharge switch (0.493 um2, 3.98 um) equal the schematic's, so the ``leak`` bench gives the same figures on the schematic and on the extraction.

Model
-----

The ``model`` bench simulates each block through the sign-off's header and netlist, so the drawn cells are their extractions, and hands the results to tsense/model.py. The faults below were met while it was built. Their figures come from ``signoff sim`` runs of the bench on the working tree before it was committed, except where a run is named.

* The first comparator-delay run started the whole core from an operating point with the comparator enabled and sense set by ``.ic``. At ff_hot that operating point took 108 s (dynamic gmin stepping failed), and a start from ``uic`` with a supply ramp forward-biased the precharge switch's drain and emptied sense. The delay is now taken on the comparator alone, with the real divider on inm and a ramp through 1 kOhm on inp at the slope of each phase, because sense falls at a constant slope to a few parts in a thousand near the threshold.
* Ramps that began 6 mV above the threshold found the comparator already high at 125 C, because the operating point fell inside the hysteresis. Each ramp now starts 20 mV above.
* The edge kicks vthr by a few hundred microvolts, so a crossing taken on sense minus vthr coincided with the edge itself and gave a delay of 1 ns. The threshold is read at the start of the ramp.
* At -40 C on tt at 1.8 and 1.98 V the precharge switch's channel off-current into sense exceeds M1's current at Vgs = 0 below about 0.36 and 0.53 V, so the ground phase there never reaches the threshold and ends in under-range. The model gives such a phase an infinite time, and the under-range onset is then the next warmer temperature with a finite phase.
* The comparator's .noise run at its trip point, with its hysteresis switch free, jumped between the two states of the latch from one DC point to the next, fell back to gmin stepping at most points and took about 80 s for one sweep. The noise deck holds the switch's control node (level_n) at vdd, the state before the trip, so the transfer curve has one value for each input, and a run takes 1.4 to 3 s. The trip point it reports is then the first stage's balance point, within 4 uV of vthr at every corner.
* The agreement of the model with the core (0.0004 to 0.001% in L at 25, 85 and 125 C) is close because both use the same devices: the model integrates the DC currents of the extracted cells, and the core's transient is quasi-static except near the edge, which the comparator runs carry.

The first second circuit fault gave the precharge switch the standard-Vt PMOS (tests/faults/precharge_standard_vt.patch). At L = 1 um its off-current at 125 C on ff stays small against M1's ground-phase current, and trim1_error at ff_hot moved only from 1.38 to 1.99 C, so the fault is not caught. It is kept as a listed miss and is not a [[fault]] entry. The fault that stands is the switch widened to 3.4 um (tests/faults/precharge_widened.patch), which gives trim1_error = -3.85 C at ff_hot and so fails the row.

Controller flow and its bench
-----------------------------

* The first corner timing script ran ``extract_parasitics`` but never gave the result to the timer, and 730 drivers stayed unannotated, so the slow setup slack came out about 2 ns optimistic (20.5 against 18.5 ns). The script now writes the SPEF, reads it back, and stops if any net with loads lacks parasitics.
* With the logic fault applied, ``ctrl_bench`` printed no figure but an error, because tests/ctrl/run_ctrl_tests.py exited 1 on a failed case and echoed the testbench's lines that begin with ERROR, which the sign-off takes for a broken run. The runner now indents each echoed line under its case name and exits 1 only when a run can't be read (or with ``--strict``, which ``make -C rtl ctrl-test`` uses), so a failed case is a measured count.

Mismatch record
---------------

``make mismatch`` runs the ``spread`` bench on the extracted cells with 100 fixed-seed mismatch samples at tt and 27 C, outside CI, and summarises the reading error before trim. On the drawn cells of commit a296fdf, 99 samples gave a reading, with a mean of -0.0004 C, a sigma of 0.49 C and a worst error of -1.29 C, well inside the +-10 C of the spread row.

Sample 42 gave no reading. ngspice stopped on the enable edge, 2.005 us into the run, with "Timestep too small" on the branch of a trim source. In that sample the operating point did not converge and ngspice fell back to a transient operating point, and the state it reached then failed at the edge. A copy of that sample's deck, changed outside the project to use Gear integration in the coarse pass, ran through and gave L = 2.992. The run is kept as a failure in the record, and the core benches keep trapezoidal integration, because every other sample and every corner run passes with it.

Cold range
----------

The cold range makes both discharges of the same M1 about 80 times faster with Cs at 0.82 pF (tt, 0 to 20 C, ``ranges`` bench on the extracted cells in a ``signoff sim`` run on commit 4b9af97, and 145 times with 1.42 pF in CI run 6), so that L, the readout curve and the trim code stay those of the normal range. Two levers give the factor. The bottom plate of Cs is switched: a thick-oxide NMOS holds it at vss in the normal range, and in the cold range a PMOS pulls it to vdd with sense while pre_n is low, so Cs holds no charge at either release and the plate rides with sense. 24 more fingers of M1's own size sit on M1's gate and source with their drains on their own node (wide), which a transmission gate joins to sense in the cold range only. Their junctions stay off sense at 125 C.

The following failures were met on the way, each in a `signoff sim` run at tt unless a corner is named.

* An NMOS alone as the width switch held wide about a volt below vdd while sense was high, at a level that moved with the phase's current. With DIBL at L = 0.5 um the cold range's L then came out 1% above the normal range's (2.9 C at 20 C, `ranges` bench at 0 and 20 C). A PMOS beside it makes a transmission gate, and the difference fell to 0.5%.
* The 0.42 um bins of the thin-oxide NMOS leak 1 to 3% of M1's current at Vgs = 0 at 25 C, whatever their length from 1 to 8 um (schematic scan of the bins against a 5/0.5 um M1, outside CI). As the off width switch in the normal range this was 1.8% at 25 C in the `leak` bench. The width switch and the plate hold are now thick-oxide 0.42/4 um devices, which leak below 0.03%. The width switch's share at 25 C was then -0.03 to -0.18% (schematic `leak` runs at the three corners), and its PMOS later became thick oxide as well (see Leakage of the width switch and the precharge switch).
* With that, the two ranges read 0.38 C apart at 10 and 20 C at tt (`ranges` bench, schematic of the leakage and range cells).
* A stack of two PMOS (pre_n and the range) for the plate precharge left a node between them that no device held in the normal range. Operating points then failed at the enable edge in the `ranges` bench ("Timestep too small"). The plate precharge is now one PMOS whose gate comes from a NAND of the range and the inverted pre_n in the core.
* At -40 C the 0.42 um hvt PMOS bins, gate at vdd and drain near vthr, pass 3 to 140 fA into their drain (ss to ff, 1.62 to 1.98 V), against a cold-range ground-phase current of about 100 fA on ss. A 5/1 um hvt device passes 0.6 to 5 fA, so the plate precharge is 5/1 um, and the precharge switch went from 1.7/1 to 1.26/2 um (13 to 20 fA at -40 C on ff), and later to 1.2/2 um, before it became a thick-oxide device (see Leakage of the width switch and the precharge switch).
* The controller's smoke deck lost about a third of the 100 kHz cycles of its d_osc clock in long phases, because the solver took steps far longer than a clock period. The deck now limits the step to 100 us. The sensor bench already limits it to 10 us.

Probe limit
~~~~~~~~~~~

In auto range the controller first runs the bias phase in the cold range. A phase shorter than T_probe means a warm die, and the conversion goes on in the normal range. T_probe is 0.5 ms (`PROBE_NS` in rtl/tsense_ctrl.sv), chosen from the table below. At the hand-over on ff (about -4 C) the normal ground phase ends within 2 s, below the 5 s aim, and at the hand-over on ss (about 20 C) the cold bias phase of 0.5 ms is about 500 comparator delays, above the 300 aimed at.

The table comes from `signoff sim signoff/tsense.toml ranges --corner C --at temp=-20,-10,0,10,20`, with the schematic of the leakage and range cells at the time when the width switch was still a thin-oxide 0.42/2 um NMOS. The channel current sets these times, and the later change of the switch moves them by well under 1%. Runs marked "no run" stopped at the enable edge on the old plate stack, or ran past the bench's 12 s.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Normal t_bias (ms)
     - Normal t_gnd (s)
     - Cold t_bias (ms)
     - Cold t_gnd (ms)
   * - tt
     - -10
     - 286.3
     - 6.84
     - 1.538
     - 36.78
   * - tt
     - 0
     - 148.6
     - 3.13
     - 0.800
     - 17.02
   * - tt
     - 10
     - 80.8
     - 1.52
     - 0.436
     - 8.32
   * - tt
     - 20
     - 45.8
     - 0.78
     - 0.248
     - 4.27
   * - ss_cold (1.62 V)
     - 10
     - 180.5
     - 3.42
     - 0.891
     - 17.20
   * - ss_cold (1.62 V)
     - 20
     - 99.5
     - 1.70
     - 0.493
     - 8.58
   * - ff_hot (1.98 V)
     - -10
     - 118.5
     - 2.85
     - 0.697
     - 16.45
   * - ff_hot (1.98 V)
     - 0
     - 63.5
     - 1.34
     - 0.374
     - 7.86
   * - ff_hot (1.98 V)
     - 10
     - 35.6
     - 0.67
     - 0.210
     - 3.96
   * - ff_hot (1.98 V)
     - 20
     - 20.7
     - 0.35
     - 0.123
     - 2.09

No run was made at -20 C on any corner, nor at 0 C and below on ss. With Cs at 0.82 pF the cold bias phase crosses T_probe at about 12 C at 1.62 V and 15.5 C at 1.98 V at tt, 26 and 30 C on ss, 31 and 35 C on fs, and about 2 C on ff at 1.98 V (``ranges`` bench on the extracted cells in 3 C steps, ``signoff sim`` on commit 4b9af97 with a scratch configuration outside the project that adds the ss and fs processes as corners, and the ``ranges`` runs of section Normal-range bias phase at -40 C). On a slow die the one-point trim at 27 C may therefore run in either range. On ss at 1.62 V the two ranges, both forced, read 0.51 C apart at 27 C, outside the temperatures of the row range_agreement (0, 10 and 20 C).

A conversion forced into the cold range whose bias phase is shorter than T_probe sets fault, and so does one whose t_gnd/t_bias lies outside 4 to 128, which is what a missing reference gives.

Junction share on sense
~~~~~~~~~~~~~~~~~~~~~~~

Each junction on sense should carry at most 3% of M1's channel current at Vgs = 0 at 125 C. M1's drain junction is fixed by the contacted drain between two fingers, so only more channel current per um of width lowers its share. Three attempts were made, each a schematic scan of the kit's bins at 125 C outside CI (drain at 1 V):

.. list-table::
   :header-rows: 1

   * - Attempt
     - M1 finger
     - M1 drain share, ss / tt / ff
     - Cost
   * - 1 (the signed-off cell)
     - 2.5/1 um
     - 12.0 / 7.1 / 4.1%
     - Cs 0.98 pF
   * - 2 (drawn now)
     - 2.5/0.5 um
     - 8.5 / 4.8 / 2.7%
     - Cs 1.42 pF (26.5 x 26.5 um) at the time, leakage cell 889 um2 against 683
   * - 3
     - 7/0.15 um
     - 3.1 / 0.9 / 0.2%
     - fast-to-slow current ratio of 20 at 125 C against 3, which the conversion-time and delay-margin rows can't both hold

Wider fingers at 0.5 um reach 6.9% on ss at 7 um. The row junction_share therefore stays open with the drawn cell's figure from the sign-off run. The junction keeper that first balanced the n+ drains with a p+ drain is gone, and each junction is now cancelled by a twin of its own kind (section Replica mirror on sense).

Replica mirror on sense
~~~~~~~~~~~~~~~~~~~~~~~

The junction keeper balanced M1's n+ drain with an unlike p+ drain, and the kit's mixed corners broke that balance. Each junction on sense now has a twin of its own kind, with its gate off and no channel path, on the input of a thick-oxide PMOS mirror whose output is on sense. The twins are the precharge switch's drain (in the precharge cell), the width switch's two sense-side diffusions (in the range cell) and M1's drain (in the leakage cell). Each twin carries both diffusions of its device, twice the junction on sense, and the mirror returns half of its input (two input units against one output unit, in a dummy, input, output, input, dummy row of 4/16 um units). The mirror's own drains cancel in the same ratio. M1's drain is the inner diffusion between two fingers, which no finger with two outer diffusions can copy, so its twin is a 1.43/0.5 um finger whose two outer diffusions carry twice M1's drain in the kit, where area and edge currents share one temperature law. The core's rst_n holds the mirror off at vdd through a thick-oxide 0.42/4 um switch until the macro leaves reset.

The leak bench meters each cell on sense and on its twins on its own, with every switch's channel cut in a second group by a gate 0.5 V past its rail. From these it gives the mirror's gain, what each cell's junctions leave after their twins' return (the uncancelled n+ and p+ shares), each switch's channel share and the mirror input's channel share. The width switch's two diffusions share one meter on sense, so what their twins leave is counted against both kinds.

The following failures were met on the way.

* The 1.2/1 um precharge switch passes 1.9 pA of channel current at Vgs = 0 at 125 C on fs, which no twin sees. At 1.2/10 um it passes 0.09 pA (0.04% of M1) and still settles sense within 6.9 us on ss at -40 C (`signoff sim signoff/tsense_precharge.toml precharge --schematic` and kit scans, outside CI, on the working tree before commit 6ca2ee7).
* The width switch's thick-oxide 0.42/4 um NMOS passes 3.8 pA of channel current at Vgs = 0 at 125 C on sf (0.58% of M1), and its 0.42/0.5 um PMOS about 4.9 pA near the top of the swing on fs, which put the net at 125 C on fs_hot at +0.57%. The NMOS is now 0.42/20 um and the PMOS 0.42/1 um, with their twins, and the width switch's channel share at 125 C fell to 0.03% on fs_hot (`signoff sim signoff/tsense_leak.toml leak --schematic`, outside CI, on the working tree before commit 1ed7a31; 0.028% on the extracted cells in CI run 7).
* At abstol = 1e-18 A every point of the normal-range sweeps at 25 C failed to converge on the mirror's input, which then carries a few femtoamperes near vdd, and fell back to a transient operating point. The bench sets abstol to 1e-16 A for the normal range and 1e-17 A for the cold range, below 1e-4 of either range's channel current.
* Below 25 C the mirror's input carries less than gmin across its junctions, and no DC solve settled it at any tolerance. The cold-range part of the bench holds every mirror in reset. At 25 C, where both solve, the cold groups also run with their mirrors released, and the two differ by 0.001 to 0.008% of the cold range's channel current (extracted cells, five corners, CI run 7).
* On the extracted cells single points of the cold-range sweeps converged to a false solution with microamps on sense (-20 C on ff_hot, 20 C on sf_hot). The bench sweeps again 10 mV higher once, and stops if the second sweep is broken as well.
* Magic extracts a device whose drain and source share a net with the whole net's area as its source area, so each twin came out with 1.5 times its junction. Each twin's two diffusions now leave their cell on two pins, which the core joins.
* The power-up slice first measured against an operating point that had fallen back to a transient one, and the trapezoidal rule left the release's 1 nA kick ringing at the picoamp level in the meters once the steps reached milliseconds. The settled reference is now its own group, released long before, the integration is Gear above 0 C, and at -40 C, where Gear stopped on a timestep too small, neighbouring points are averaged to cancel the ringing.
* The model's channel, gate and capacitance decks sweep -40 to 125 C with the mirror in place, and below 25 C its input stalled every DC point in the same way. They hold the mirror in reset below 25 C, where it returns less than 0.03% of M1 at Vgs = 0, and run it released with abstol at 1e-16 A from 25 C. The model at tt then gave trim1_error 0.56 C and model_agreement 0.044% (`signoff sim signoff/tsense.toml model --corner tt` on commit e2cdc52, outside CI).
* The cold bench's trip-point sweep at -40 C recomputes the whole core at each point, and with the mirror released every point fell back to a transient operating point again (over 20 minutes a corner). The bench holds the mirror in reset for the sweep, which the trip comparator does not see.
* With the 1.2/10 um precharge switch, sense follows the plate's fall through Cs when the range changes from cold to normal inside Recharge, and the comparator fires once while pre_n is low. The controller waits for it, and its counts were right, but the sensor bench took the n-th comparator edge as the n-th phase's and counted a fault at 27 and 85 C. It now takes each phase's edge as the first after its release. The size of that dip and of the opposite kick is the subject of the range-change work, and no row holds it yet.
* In the model's channel deck at 125 C on ff, source stepping reported a singular matrix at the mirror's input before the transient operating point settled it, and the block run's open-net check stopped the model bench. The mirror's input is exempt from that check, as wide is.
* The range cell's plate bench stopped at 5.4 us on ss_cold ("Timestep too small" at the plate precharge's drive) on the redrawn cell, and with Gear integration at 0.5 us. Its step is capped at 5 ns, and the plate settles within 0.11 us.
* The longer width-switch devices drop more in mid-swing, and range_agreement on ss_cold at 20 C rose from +0.25 to +0.47 C against its 0.5 C (``ranges`` bench in the sign-off run of commit e92ffb2, outside CI).

Trip point sweep of the cold bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cold bench ran past its 30 minutes at every corner on the cold-range cells, but its 10 s discharge was never slow: it takes about 35 s at tt, 11,305 time points at the 1 ms step limit. The time went into the DC sweep of the second comparator that follows. The sweep ran with the rig's sources at their values at t = 0, so the core was disabled, and at -40 C its bias and divider nodes carry currents far below gmin. Each of the 1201 points failed gmin and source stepping and fell back to a transient operating point of about 7 s. The bench now holds en high for the sweep, with sense still precharged. The trip comparator shares only the ideal supply with the core, so its trip point does not depend on the core's state.

Two more faults of the sweep were found on the way. The discharge's save list stayed in force during the sweep, so the measure would have found no trip_out, and the bench now saves the node that the sweep reads. Left free, the trip comparator is bistable inside its hysteresis (about 4 mV at -40 C on tt), and at points that fell back to gmin stepping the sweep landed on either state, giving +2.0 or +4.0 mV from vthr depending only on the solver's path. The bench now holds the comparator's hysteresis switch off (level_n at the supply), as it stands before the edge, and reads the trip where the second stage falls through 0.8 V. That is the trip point that a falling sense crosses: -0.11 mV at tt, -0.41 mV on ss_cold and +0.11 mV on ff_hot (`signoff sim signoff/tsense.toml cold --corner C`, 1.9, 2.3 and 4.2 minutes). The early-edge window therefore sits about 2 mV above vthr, against about 6 mV with the old sweep. The delay bench measures its trip point the same way now.

Model block runs on the cold-range cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The release deck of the model bench left the core's new cold pin open, so in the operating point cold floated ("singular matrix: check node cold"), and the plate and width switches sat at undefined levels. The release kick came out at 100 to 165 mV and the idle supply current at 2 to 17 uA, and at 1.8 V the discharge started at 1.94 V, above the top of the sense grid, so the model stopped. The deck now holds cold low through 1 kOhm, as the core benches do, and the kick is 3.1 to 8.0 mV over the corners, supplies and temperatures, inside the grid's 30 mV margin. The channel, capacitance and gate decks had tied wide and the bottom plate to vss. They now place the range cell as the core does, in the normal range, which moves the sense current of the channel deck by at most 1e-4 of M1's current (125 C, gate at -0.5 V). A block run now fails when a singular matrix is followed by failed source stepping, which is what an open net gives. Once the width switch was thick oxide at both devices, wide in the channel deck (gate at -0.5 V) was held only by off devices, and that check stopped the model bench on "singular matrix: check node wide" at every corner, although the transient operating point then settled it. wide is exempt from the check, because its level moves sense only through the off width switch, far below abstol. The three corners then ran through (`signoff sim signoff/tsense.toml model --corner tt,ss_cold,ff_hot` on commit a1c9e6f).

Operating points of the cold-range leak sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``leak`` bench forces sense and the bottom plate together in its cold-range part. On the extracted cells these sweeps did not converge (gmin and source stepping failed), and one point converged falsely with an off-current of 15 pA. Three things were wrong. Every group shared one forcing source, the 1 kOhm meters in series left the currents hard to resolve near abstol, and with the channel off nothing held wide in mid-swing at -40 C. Each group with a channel on now has its own source and its own sweep, the meters join their nodes directly, and in the channel-off cold group wide is forced with sense and its junctions are counted. The DC iteration limit is 500. The deck stops without printing figures when a sweep comes out short or the channel current jumps by more than 2% between neighbouring levels. The earlier cold-range figures (-2.5% at -30 C on ss, -1.26% at -40 C on ff) were convergence noise.

Leakage of the width switch and the precharge switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The -0.18% share of the width switch at 25 C on ff was gate-induced drain leakage of its hvt PMOS, whose gate sits at vdd in the normal range. The PMOS is now a thick-oxide 0.42/0.5 um device, which leaks nothing measurable into sense and drops less in mid-swing than the hvt 0.42/1 um device (55 against 70 mV at -40 C and 79 against 124 mV at 25 C, on ss at 1.62 V in the bias phase). sense_leak_25 on ff went from -0.20% to 0.00%.

The hvt PMOS's p+ drain was part of the junction balance at 125 C, and without it the net at 125 C on tt went from -0.11% to +1.98%. An hvt 0.42/1 um junction keeper now carries that drain on sense. Its gate is on sense, so it passes no gate-induced leakage, and its channel is off. With its source on wide, wide floated at -40 C and the plate bench stopped with "Timestep too small". With its source on the plate, its Vds sat at exactly zero in the cold range and the leak bench's operating points failed at -40 C on ff. Its source is on vss.

The balance then leaned to the p+ side on ss, with sense_leak_sweep at -0.38% at 125 C. The precharge switch went from 1.26 to 1.2 um, and the sweep's worst points are +0.087% (tt), -0.152% (ss_cold) and +0.165% (ff_hot), with sense_leak_25 within 0.02% (`signoff sim signoff/tsense.toml leak --corner C` on commit ddeb376).

In the cold range the worst point was then -0.42% at -40 C on ff_hot (-0.17% at tt, +0.07% on ss_cold, same runs), outside the +-0.3% of the row cold_leak_sweep, and -0.16% at -30 C. The cause was gate-induced drain leakage of the thin-oxide PMOS devices whose gates sit at vdd while sense and the plate are low, where the cold range's ground phase carries only tens of femtoamperes. A thick-oxide plate precharge alone reached -0.337% (schematic, outside CI), and a thick-oxide precharge switch alone -0.066%, so the plate precharge stays hvt 5/1 um. The precharge switch is now a thick-oxide pfet_g5v0d10v5 of 1.2/1 um. At L = 0.5 um its channel leaked 0.7 to 1.7% of M1 at 125 C, and at 1 um about 0.2%. Its p+ junction leaks about a tenth of the hvt one, so the junction keeper grew from 0.42 to 2.1 um to carry the balance (1.91 um was not enough). A keeper inside the precharge cell with every terminal on sense put about 0.47% too much current into sense at 125 C even at 0.42 um, and was dropped. The precharge still settles within 0.62 us on ss_cold, and the kick at release fell from 3 to 7 mV to 0.7 to 1.3 mV.

With the keeper widened, the range cell's ``plate`` bench stopped on ss_cold within its first 3 ns with "Timestep too small" at the plate precharge's drive, long before its edge. The deck at the earlier commit stopped the same way with RSENSE at 5.1 kOhm, or with a 1.1 ns step, so the start from the operating point was fragile, with wide held only by off devices. Gear integration, a maximum step of 2 ns and an rshunt of 1e15 Ohm did not help. The deck now starts every node from zero (``uic``), and the nodes settle within tens of ns, long before the range changes at 0.5 us.

With these cells the leak rows read, over tt, ss_cold and ff_hot: sense_leak_25 +0.020 to +0.025%, sense_leak_sweep +0.080 to +0.109%, cold_leak_sweep -0.064 to +0.066%, and junction_share 2.6 to 8.7% as before (`signoff sim signoff/tsense.toml leak --corner tt,ss_cold,ff_hot` on commit a1c9e6f). With the keeper dropped from schematic and layout, the model's error after the one-point trim is +15.2 C on ss_cold (planted fault keeper_dropped, `signoff sim` of the model bench on a patched copy).

Normal-range bias phase at -40 C
--------------------------------

The controller sets fault beside under_range when a bias phase passes 10 s, so that a comparator that never fires can't read as a cold die. In the normal range the bias phase lasts about Cs (vdd - vthr) / I_M1(VBIAS), and with Cs at 1.42 pF it took 7.99 s at -40 C on ss_cold, at that corner's 1.62 V and without mismatch (``cold`` bench). The swing grows by 30% from 1.62 to 1.98 V, and the threshold mismatch of M1 moves the absolute time by about 17% either way, which the trim does not remove because it corrects the ratio. Over 10 fixed-seed samples on ss at -40 C with trim code 14, the phase ran 8.54 s to past 10.2 s at 1.98 V, and two samples passed 10 s (``signoff sim signoff/tsense.toml cold_supply --corner ss_cold`` on the extracted cells of commit d53af37). A healthy slow die forced into the normal range therefore ended with fault. The ``cold`` bench had judged ss only at its own supply.

Cs is now 20 x 20 um (0.82 pF), and the same command on the cells of commit 4b9af97 gave 3.82 to 5.45 s at 1.62 V, 4.26 to 6.07 s at 1.8 V and 4.68 to 6.66 s at 1.98 V. Sample numbers do not pair up across the two runs (sample 1 ran past 10.2 s before and took 4.89 s after), so only the spreads compare. Cs carries no charge in the cold range, so it sets the normal range's times alone, and the cold range is now about 80 times faster than the normal range, against 145 times with 1.42 pF. The bias phase at 125 C on ff_hot is now 0.24 ms, and the delay margin there fell from 849 (CI run 7) to 580 (``delay`` bench), L at 27 C at tt moved from 2.7810 to 2.7812 (``sensor`` bench, function_typical +0.003 C), and range_agreement is +0.12 to +0.45 C, against +0.12 to +0.47 C before (``ranges`` bench at tt, ss_cold and ff_hot), each a ``signoff sim`` run on the extracted cells of commit 4b9af97.

The smaller Cs cost margin on trim1_error at ff_hot, which rose from +0.96 C (CI run 7) to +2.22 C (CI run 8), inside the +-3 C of the row. At 1.8 V the one-point trim now picks code 16 and leaves +0.40 C at 27 C, where it picked code 17 and left -0.41 C, and the error then grows by +1.38 C from 27 to 125 C, against +1.00 C before (model, from block runs on the extracted cells at ff_hot, in CI run 8 and in a ``signoff sim`` run on commit 290bcde outside CI). The quantisation of the trim accounts for 0.8 C of the rise. The comparator's delay accounts for 0.02 C of the other 0.38 C (delay_shift_c_125, 0.174 C before and 0.196 C now), and what sets the rest was not isolated.

With the redrawn leakage cell, the ``powerup`` bench of the leakage cell's configuration gave a wait of 1.99 s at -40 C on ss_cold and fs_hot (CI run on commit bba9afa, which failed on that row alone among the cell configurations). In that cold-range group the trapezoidal rule leaves a ringing of about 15 pA of alternating sign in the meter, which the bench cancels by averaging neighbouring points. The run's last step is cut short to end on the stop time, so its pair left a residue of about 5e-16 A, and the bench took that residue as the settled value. It now takes the settled value from the last pair of whole steps, and the wait at -40 C is 3.0 ms on ss_cold and 5.4 ms on fs_hot (``signoff sim signoff/tsense_leak.toml powerup`` at five corners on commit 467ca87, and CI run 8).
