Design notes
============

Each note records a failure met while the design was built, its cause and the fix. Figures name the bench and corner that made them.

Operating points of femtoampere currents
----------------------------------------

A DC sweep of M1 (nfet_01v8_lvt, W = 1 um, L = 1 um, tt, 25 C) gave a drain current at Vgs = 0 of 0.076, 0.31 or 0.38 pA, depending only on the direction of the sweep, and a subthreshold slope of 43 mV per decade, which is impossible. The cause is ngspice's default abstol of 1e-12 A, which accepts any solution whose currents balance to within a picoampere. With abstol = 1e-18 A and gmin = 1e-18 S every path gives 0.377 pA and n = 1.31. Every configuration sets ``gmin=1e-18 abstol=1e-18 chgtol=1e-20`` in its [spice] options.

Junction leakage does not cancel by geometry
--------------------------------------------

The plan matched the precharge PMOS drain to M1's drain in area and perimeter, so that the p+ junction leaking into sense cancels the n+ junction leaking out. In this kit the two junctions follow different laws. At 125 C the n+ junction of nfet_01v8_lvt leaks about 16.5 pA/um2 of area and 0.3 pA/um of perimeter, while the p+ junction of the PMOS leaks about 0.12 pA/um2 and 7.2 pA/um. A PMOS matched in geometry injects a tenth of the current that M1's drain removes. The net current on sense then reaches 15 to 50% of M1's channel current at Vgs = 0 at 125 C (W = 1 um, L = 1 um), which compresses L by several percent and reads many degrees high. The junction models carry no process corner, while the channel current moves threefold from ss to ff, so the error cannot be fitted away.

The fix matches the two in current: M1 keeps one shared drain for its two fingers (0.725 um2), and the precharge PMOS is an hvt device of W = 1.7 um, L = 1 um, whose drain perimeter leaks the same current at 110 to 125 C. The ``leak`` bench weights the net current by the time that the discharge spends at each voltage, and gives -0.01 to +0.03% at 25 C and -0.02 to +0.02% at 125 C on tt, ss_cold and ff_hot, with at most 0.26% at 105 C on ss. The ratio of the two junction leakages changes by about 10% from 85 to 125 C, which sets that residue.

Gate-induced drain leakage of the precharge switch
--------------------------------------------------

Near the end of each discharge the precharge PMOS has its gate at VDD and its drain at 0.4 V, and gate-induced drain leakage injects up to 32 fA into sense at 25 C on ff at 1.98 V, 0.9% of M1's channel current at that voltage. A check at the end point alone fails the 0.1% budget at 25 C. The weighted figure of the ``leak`` bench is the quantity that moves the discharge time, and it stays below 0.1%, so the design was kept.

Transient step of the core benches
----------------------------------

The first core bench took 15,320 time points and 22 s for a 28 ms bias phase, because ngspice limits the step to tstep when no maximum step is given (tran 2u). A coarse run with a 1 ms step moved the comparator edge by 1.9 us (7e-5 of the phase). Each phase now runs twice: once with a 1 ms step to find the edge, and once with a step of 1/2000 of that phase, which moves the edge by less than 1e-5 of the phase.

Readout curve
-------------

The reading before trim uses T_K = c0 + c1/L + c2/L^2, fitted by least squares to L from the ``monotonic`` bench at the tt corner, 25 to 125 C in 5 C steps. ``make fit`` runs the bench and writes tsense/readout_curve.json, which records the points and the largest residual of the fit. The curve absorbs every error that is the same at all corners, so a reading at tt carries only the residual of the fit.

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

Before the sensor bench was set, a 0.1 s slice of the whole sensor (core, controller in d_cosim from the 100 kHz XSPICE clock, 10 us step) was run at -40 C on ss at 1.62 V with ``signoff sim`` on a copy of the sensor bench cut to 0.1 s. It took 35.5 s of analysis time, about 355 CPU seconds per simulated second, so the 10 s run at ss_cold lasts about 60 minutes, and the bench's ``minutes`` is 90. The same slice with a 100 us step took 20.5 s, but the step fails at control edges (see above).
