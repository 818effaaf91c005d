rhizo-therm datasheet
=====================

rhizo-therm is a leakage-ratio temperature sensor macro for SKY130. It is small enough to be placed beside each hot spot of a controller die, and it reads from 25 to 125 C after one trim at 27 C. In the auto range, which the product runs, the controller switches the sensor to a cold range below about 15 C on a typical die, and up to about 35 C on a slow die, which extends readings to -40 C (``ranges`` testbench on the extracted cells of commit 4b9af97, outside CI). Forced into the normal range, the sensor flags under-range below 25 C instead of giving a reading. The macro has two parts: the analog core ``tsense_core`` and the SystemVerilog controller ``tsense_ctrl`` that sequences it and times its two phases.

How it works
------------

A PMOS switch precharges a MIM sense capacitor to the supply. The switch then opens and the node discharges through a subthreshold nfet_01v8_lvt (M1) until it falls below a fixed comparator threshold. This is done twice, once with the gate of M1 at VBIAS (time t_bias) and once with the gate at ground (time t_gnd). In subthreshold the drain current scales as exp(Vgs/(n kT/q)), so the logarithm of the ratio of the two times is

.. code-block:: text

   L = ln(t_gnd / t_bias) = VBIAS / (n kT/q)

The capacitance, the threshold level, the threshold voltage of M1 and the comparator offset appear in both times and cancel. L falls as the temperature rises, from about 3.0 at 25 C to about 2.2 at 125 C. A fixed readout curve turns L into a temperature, and the 5-bit trim selects the VBIAS tap of the bias divider.

The controller counts each phase in clock cycles with a floating-point counter. You read the two counts when ``done`` is asserted and convert them to a temperature in software, as described in `Reading the temperature`_.

Block diagram
-------------

.. code-block:: text

               vdd                                  vref (1.2 V from the system)
                |                                     |
     pre_n --[precharge PMOS]               [bias divider: power-down switch,
                |                            res_high_po string, 32-tap tree] <-- en, trim0..trim4
                |                                 | vbias                | vthr
    sense o-----+--------+                        |                      |
          |              |                        v                      |
      Cs (MIM)   M1 nfet_01v8_lvt <-- gate -- [gate multiplexer,         |
          |              |                     hold cap] <-- sel_bias    |
         vss            vss                                              |
                                                                         |
          sense --> inp [comparator, self-biased] inm <------------------+
                                  |
                               cmp_out --> tsense_ctrl (synchroniser, sequencer, two float counters)
                                             en, pre_n, sel_bias, range_cold (to cold) --> core
                                             t_bias, t_gnd, busy, done, fault, under_range, range --> system

The core contains five blocks and the input buffers of its control pins.

.. list-table::
   :header-rows: 1

   * - Block
     - Cell
     - Content
   * - Leakage device
     - tsense_leak
     - M1 (two 2.5/0.5 um fingers on one shared drain) and the 0.82 pF cap_mim_m3_1 sense capacitor
   * - Precharge switch
     - tsense_precharge
     - hvt PMOS of 1.7/1 um, whose drain junction leaks into sense the current that M1's drain junction leaks out
   * - Gate multiplexer
     - tsense_gate_mux
     - break-before-make transmission gate from vbias, pull-down to vss and a 0.2 pF hold capacitor on the gate
   * - Bias divider
     - tsense_divider
     - 79 res_high_po units from vref with the power-down switch at the vref end, vthr near 0.4 V and 32 trim taps around 100 mV
   * - Comparator
     - tsense_comparator
     - PMOS-input continuous-time comparator with a beta-multiplier bias and start-up circuit

Pins
----

Core, ``tsense_core`` (ip/tsense_core.spice):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - Analog supply, 1.62 to 1.98 V
   * - vss
     - supply
     - Ground
   * - vref
     - input
     - Reference of 1.2 V from the system, which feeds the bias divider
   * - en
     - input
     - High enables the divider and the comparator. Low turns both off, and every divider tap falls to ground.
   * - pre_n
     - input
     - Low precharges the sense node to vdd. High releases it to discharge.
   * - sel_bias
     - input
     - High drives the M1 gate to VBIAS, low drives it to ground
   * - cold
     - input
     - High selects the cold range. It must change only while pre_n is low.
   * - rst_n
     - input
     - Low holds the replica mirror off at vdd. Drive it from the system reset, so that it is released once after power-up and never with a conversion.
   * - trim0 to trim4
     - input
     - Trim code, trim0 is the least significant bit. Code 15 is the nominal VBIAS.
   * - cmp_out
     - output
     - Comparator output. It rises when the sense node falls below vthr, and it is low while en is low.

Every control input passes a buffer of two minimum inverters inside the core, so the core sees sharp local edges whatever the route from the controller.

Controller, ``tsense_ctrl`` (rtl/tsense_ctrl.sv):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - clk
     - input
     - 1
     - Clock, 32 MHz in the product
   * - rst_n
     - input
     - 1
     - Reset, active low. It is asserted asynchronously and released through a two-stage synchroniser.
   * - start
     - input
     - 1
     - A rising edge starts a conversion. It is synchronised, and a start held high or raised while busy is ignored.
   * - cmp_out
     - input
     - 1
     - From the core's cmp_out, through a two-stage synchroniser
   * - range_mode
     - input
     - 2
     - Range of the next conversion: 00 auto, 01 normal, 10 cold, and 11 runs as auto. It is taken at start without a synchroniser, so it must be stable with start.
   * - en, pre_n, sel_bias
     - output
     - 1 each
     - To the core pins of the same names
   * - range_cold
     - output
     - 1
     - To the core's cold pin. It changes only while pre_n is low.
   * - busy
     - output
     - 1
     - High from the start of Settle to the end of the ground phase
   * - done
     - output
     - 1
     - High once a conversion has ended, until the next start
   * - fault
     - output
     - 1
     - The conversion failed and its counts must not be read (see `Under-range and faults`_)
   * - under_range
     - output
     - 1
     - A phase passed 10 s, so the die is below the measurable range
   * - range
     - output
     - 1
     - High when the conversion ran in the cold range
   * - t_bias_mantissa, t_bias_exponent
     - output
     - 12, 5
     - Count of the bias phase
   * - t_gnd_mantissa, t_gnd_exponent
     - output
     - 12, 5
     - Count of the ground phase

.. list-table:: Controller parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Description
   * - CLOCK_HZ
     - 32000000
     - Clock frequency. Every step length is derived from it.
   * - TIMEOUT_CYCLES
     - 10 x CLOCK_HZ
     - Cycles after which a phase ends with under_range. Keep the default in the product.

Connect en, pre_n and sel_bias of the controller to the core pins of the same names, range_cold to the core's cold pin, and cmp_out of the core to the controller. The product runs range_mode 00, the auto range. The controller has no trim output. You must drive trim0 to trim4 from your own trim register, which holds the code found in `Trim`_, and keep them stable during a conversion.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage, vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Operating temperature
     - -40
     -
     - 125
     - C
   * - Temperature range with a reading
     - 25
     -
     - 125
     - C
   * - Reference voltage, vref
     -
     - 1.2
     -
     - V
   * - Controller clock
     -
     - 32
     -
     - MHz

After rst_n is released, the replica mirror settles from its off side as its twins pull its input down. The sense node's current is then within 0.3% of M1's current at Vgs = 0 of its settled value after at most 69 ms at 85 C and 3.4 ms at 125 C, within 1 us at 27 C and within 5.4 ms at -40 C in the cold range (``powerup`` testbench of signoff/tsense_leak.toml on the extracted cells, five corners, CI run 8). You should wait 0.1 s after reset before the first conversion that is to meet the accuracy at 85 C and above.

The reference is not generated inside the macro. It must come from the system at 1.2 V, and it draws about 1 uA while en is high (see `Electrical characteristics`_). The reading scales with vref. The one-point trim takes out the error of vref at 27 C, and the accuracy figures hold for a vref that keeps that value. Any later change of vref, with temperature, supply or age, adds to the error after trim.

Conversion sequence
-------------------

A conversion starts on a rising edge of start and steps through the states below. Lengths are given for the product clock of 32 MHz and for the 100 kHz clock that the transistor testbenches use.

.. list-table::
   :header-rows: 1

   * - Step
     - en
     - pre_n
     - sel_bias
     - Ends
     - At 32 MHz
     - At 100 kHz
   * - Idle
     - 0
     - 0
     - 0
     - on a rising edge of start
     -
     -
   * - Settle
     - 1
     - 0
     - 1
     - after ceil(64 us x CLOCK_HZ) + 3 cycles, once the synchronised cmp_out is low
     - 2051 cycles (64.1 us)
     - 10 cycles (100 us)
   * - Bias phase
     - 1
     - 1
     - 1
     - on the synchronised cmp_out edge, or after 10 s with under_range and fault
     - t_bias, at most 3.2e8 cycles
     - t_bias, at most 1e6 cycles
   * - Recharge
     - 1
     - 0
     - 0
     - after max(ceil(8 us x CLOCK_HZ), 4) cycles, once the synchronised cmp_out is low
     - 256 cycles (8 us)
     - 4 cycles (40 us)
   * - Ground phase
     - 1
     - 1
     - 0
     - on the synchronised cmp_out edge, or after 10 s with under_range
     - t_gnd, at most 3.2e8 cycles
     - t_gnd, at most 1e6 cycles
   * - Done
     - 0
     - 0
     - 0
     - on the next rising edge of start
     -
     -

Settle lets the divider, the comparator bias and the gate hold capacitor reach their operating points. The comparator bias alone needs 10.7 us at most (see `Electrical characteristics`_). The bias phase comes first because it is the shorter one. In Idle and Done the core is powered down with the sense node held at vdd and the M1 gate at ground. A conversion lasts t_bias + t_gnd plus about 72 us at 32 MHz, which is about 0.64 s at 27 C and 56 ms at 85 C on the slow corner.

Output format
-------------

Each count is a floating-point number of cycles,

.. code-block:: text

   N = mantissa x 2^exponent cycles

While the count is below 4096 the exponent is 0 and N is exact. Above that the mantissa stays between 2048 and 4095 and only every 2^exponent-th cycle is counted, so N keeps 12 significant bits, is a multiple of 2^exponent and lies within 2^exponent cycles of the cycle count. The step is therefore at most 1/2048 of the count.

A phase is counted from the clock edge that releases pre_n to the synchronised comparator edge. A comparator edge t after the release is counted as ceil(t x CLOCK_HZ) + 2 cycles, because the comparator output passes two synchroniser stages. The readout subtracts these 2 cycles from both counts.

.. list-table::
   :header-rows: 1

   * - Flag
     - Meaning
   * - busy
     - A conversion is running
   * - done
     - The conversion has ended. The counts and flags are valid and held until the next start.
   * - fault
     - The conversion failed. Discard the counts.
   * - under_range
     - A phase passed 10 s. The die is below the measurable range. Discard the reading.

fault and under_range are cleared when the next conversion starts.

Reading the temperature
-----------------------

Form L from both counts, less the synchroniser latency, and evaluate the readout curve:

.. code-block:: text

   L   = ln((N_gnd - 2) / (N_bias - 2))
   T_K = c0 + c1 / L + c2 / L^2
   T   = T_K - 273.15 C

.. list-table:: Readout coefficients (tsense/readout_curve.json)
   :header-rows: 1

   * - Coefficient
     - Value
   * - c0
     - -21.623740 K
   * - c1
     - 1038.43613 K
   * - c2
     - -231.291312 K

The curve was fitted by least squares to L from the ``monotonic`` testbench at the tt corner, 25 to 125 C in 5 C steps, on the schematic before the cells were drawn. Its largest residual is 0.060 K. On the extracted cells (CI run 4) the same testbench gives L within 0.00051 of the fit points. ``tsense.readout.reading_c(L)`` evaluates the curve in Python, and ``make fit`` refits it.

As an example, the whole sensor at tt and 27 C in CI run 4 (``sensor`` testbench, 100 kHz clock) returned a bias count of 3064 x 2^0 and a ground count of 3792 x 2^4 = 60672. This gives L = ln(60670 / 3062) = 2.98638 and a reading of 27.02 C.

Trim
----

The trim code selects the VBIAS tap. Code 15 is the nominal tap (100.16 mV at tt), and each code moves VBIAS by 0.29% of it. Codes 16 to 31 raise VBIAS and lower the reading, and codes 0 to 14 lower VBIAS and raise it. At 27 C code 31 shifts the reading by about -13.2 C and code 0 by about +13.4 C, and no step between neighbouring codes exceeds 0.94 C (`Trim plot`_).

One-point trim
~~~~~~~~~~~~~~

You need one conversion point at a known 27 C:

#. Hold the die at 27 C and convert with code 15.
#. If the reading is above 27 C, step the code up, otherwise step it down. Convert again after each step until the reading crosses 27 C.
#. Keep the code whose reading is nearest 27 C, and store it in your trim register.
#. Drive trim0 to trim4 with the stored code in every later conversion.

The untrimmed spread at 27 C is -1.21 to +1.34 C (see `Electrical characteristics`_), so a few codes around 15 are enough.

Two-point trim
~~~~~~~~~~~~~~

A second point at 125 C corrects the gain of the readout. After the one-point trim, and with the stored code, note the reading R27 at 27 C and the reading R125 at 125 C. Every later reading R is then corrected as

.. code-block:: text

   T = 27 + (R - R27) x (125 - 27) / (R125 - R27)

Store R27 and R125 beside the code.

Electrical characteristics
--------------------------

Figures come from three corners. Typical values are at tt, and the minimum and maximum are taken over all three corners unless the conditions say otherwise.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
     - vref
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
     - 1.2 V
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
     - 1.2 V
   * - ff_hot
     - ff
     - 1.98 V
     - 125 C
     - low
     - 1.2 V

A testbench that sets its own temperature (for example 27 C, or 25 to 125 C) runs at the corner's process, supply and passives. Each row names its view:

* extracted: the leakage device, precharge switch, gate multiplexer and comparator from their Magic extraction (capacitance only), with the divider and the input buffers as schematics and estimated wire loads between the blocks, because the top level of the core is not drawn.
* schematic divider: the trim testbench simulates the divider as a schematic, loaded by the extracted gate multiplexer, leakage device and comparator.
* model: the Python model of the sensor's configuration, with parameters from block simulations at each corner.

Every figure comes from CI run 4, the whole CI on a clean clone of commit 8ff3705, except the two rows of the error after one-point trim. Those come from CI run 10, the whole CI on a clean clone of commit 13a3bed, whose cells are the current ones (0.82 pF sense capacitor). Each row names its testbench and run. CI run 4's transistor figures equal those of the earlier CI run 3 (commit cc71ab6), whose cells and testbenches were the same, and CI run 5 (commit 89670b2, the commit of this datasheet's first version) gave every figure again. A row without conditions is at each corner's own temperature. Transistor runs clock the controller at 100 kHz, so their counts are coarser than at 32 MHz.

.. list-table:: Accuracy
   :header-rows: 1
   :widths: 26 22 9 9 9 6 9 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - View
     - Run
   * - Error after one-point trim, with the 3-sigma noise of one conversion
     - 25 to 125 C, every corner, vdd 1.62 to 1.98 V; Typ is the tt error farthest from zero
     - -1.55
     - +0.68
     - +2.22
     - C
     - model
     - ``model``, CI run 10
   * - Error after two-point trim, with the 3-sigma noise of one conversion
     - 25 to 125 C, every corner, vdd 1.62 to 1.98 V
     - -0.53
     - -0.39
     - +0.66
     - C
     - model
     - ``model``, CI run 4
   * - Error after one-point trim, noise left out
     - 25 to 125 C, every corner, vdd 1.62 to 1.98 V; Typ is the tt error farthest from zero
     - -1.18
     - +0.32
     - +1.88
     - C
     - model
     - ``model``, CI run 10
   * - Resolution, one step of either count at 32 MHz
     - 25 to 125 C
     -
     -
     - 0.079
     - C
     - model
     - ``model``, CI run 4
   * - Reading noise, 3 sigma of one conversion (estimate)
     - 25 C, 125 C
     - 0.17, 0.30
     - 0.17, 0.31
     - 0.18, 0.33
     - C
     - model
     - ``model``, CI run 4
   * - L of the model against the transistors
     - 25, 85 and 125 C
     -
     -
     - 0.0010
     - %
     - model and extracted
     - ``model``, CI run 4
   * - Reading before trim, whole sensor
     - 27 C, tt, code 15
     -
     - +0.02
     -
     - C
     - extracted
     - ``sensor``, CI run 4
   * - Reading spread before trim
     - 27 C, code 15, 10 mismatch samples a corner
     - -1.21
     -
     - +1.34
     - C
     - extracted
     - ``spread``, CI run 4
   * - Reading error before trim, from L through the readout curve
     - 25 to 125 C, code 15, no mismatch
     - -1.62
     - 0.00 to +0.09
     - +2.03
     - C
     - extracted
     - ``monotonic``, CI run 4
   * - Reading shift from vdd = 1.62 V to 1.98 V
     - 27 C, code 15
     - -0.35
     - -0.16
     - -0.08
     - C
     - extracted
     - ``supply``, CI run 4
   * - L at 25 C
     - code 15
     - 2.9998
     - 3.0068
     - 3.0135
     -
     - extracted
     - ``monotonic``, CI run 4
   * - L at 125 C
     - code 15
     - 2.2143
     - 2.2262
     - 2.2360
     -
     - extracted
     - ``monotonic``, CI run 4
   * - Smallest fall of L between temperatures 5 C apart
     - 25 to 125 C
     - 0.0293
     - 0.0299
     - 0.0304
     -
     - extracted
     - ``monotonic``, CI run 4

The minimum and maximum of the untrimmed error from 25 to 125 C come from ss_cold and ff_hot respectively. The one-point trim removes most of it.

.. list-table:: Conversion and current, whole sensor with the controller (``sensor`` testbench, extracted, CI run 4)
   :header-rows: 1

   * - Corner and temperature
     - t_bias
     - t_gnd
     - Conversion time
     - Reading before trim
     - Analog supply current
   * - tt, 27 C
     - 30.62 ms
     - 606.8 ms
     - 637.6 ms
     - 27.02 C
     - 1.81 uA
   * - ss_cold process and supply, 85 C
     - 4.229 ms
     - 51.37 ms
     - 55.78 ms
     - 84.05 C
     - 1.70 uA
   * - ff_hot, 125 C
     - 0.365 ms
     - 3.343 ms
     - 3.900 ms
     - 128.40 C
     - 4.60 uA
   * - ss_cold, -40 C
     - 7210 ms
     - none (under_range at 10 s)
     - 17.21 s
     - none
     - 1.49 uA

The analog supply current is the average of vdd and vref together from enable to done, with the controller excluded. The conversion times include Settle and Recharge at the 100 kHz clock of the testbench. At ff_hot the bias count is only 39 cycles at 100 kHz. The times of the comparator edges themselves read 127.06 C, so counting at 100 kHz adds 1.34 C at that point, while at 32 MHz the same bias phase is about 11,700 cycles long.

.. list-table:: Trim and bias divider (``trim`` testbench at 27 C, extracted loads and schematic divider, CI run 4)
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VBIAS at code 15
     - 100.116
     - 100.155
     - 100.197
     - mV
   * - vthr
     - 396.62
     - 396.67
     - 396.74
     - mV
   * - Trim step, mean over the 32 codes
     - 0.288
     - 0.291
     - 0.294
     - % of VBIAS
   * - Reading shift at code 31
     - -13.34
     - -13.19
     - -13.08
     - C
   * - Reading shift at code 0
     - +13.30
     - +13.43
     - +13.58
     - C
   * - Largest reading step between neighbouring codes
     - 0.92
     - 0.93
     - 0.94
     - C
   * - Drift of VBIAS / vref from 25 to 125 C
     - +11
     - +45
     - +78
     - ppm
   * - Reference current from vref, en high
     - 0.88
     - 0.99
     - 1.14
     - uA

.. list-table:: Analog blocks (extracted, CI run 4)
   :header-rows: 1
   :widths: 34 16 9 9 9 7 16

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - Comparator bias start-up, to within 5% of its final current, after enable or a supply ramp
     -
     - 6.5
     - 9.1
     - 10.7
     - us
     - ``startup``
   * - Comparator supply current after start-up
     -
     - 0.58
     - 0.81
     - 1.30
     - uA
     - ``startup``
   * - Comparator delay at the bias-phase slope
     - 125 C
     - 629
     - 708
     - 786
     - ns
     - ``delay``
   * - Bias-phase time over comparator delay
     - 125 C
     - 580
     - 885
     - 1344
     -
     - ``delay``
   * - Net non-gate current on sense against M1 at Vgs = 0, weighted over the discharge, worst point
     - 25 to 125 C in 10 C steps
     - -0.07
     - +0.14
     - +0.26
     - %
     - ``leak``
   * - M1 gate against the trim tap, bias phase
     - 125 C
     - -1.19
     - -0.94
     - -0.81
     - uV
     - ``gatemux``
   * - M1 gate against vss, ground phase
     - 125 C
     - 0.54
     - 0.54
     - 0.70
     - uV
     - ``gatemux``
   * - End of the bias phase, normal range (CI run 8)
     - -40 C
     - 0.66
     - 1.78
     - 4.71
     - s
     - ``cold``
   * - Comparator edges before sense reaches the threshold in a 10 s discharge
     - -40 C
     -
     - 0
     - 0
     -
     - ``cold``

.. list-table:: Terms of the model at each corner's own supply, from block runs on the extracted cells (``model``, CI run 4)
   :header-rows: 1
   :widths: 40 16 9 9 9 7

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
   * - Comparator delay at the bias-phase slope, from its static trip point
     - 125 C
     - 450
     - 565
     - 705
     - ns
   * - Bias-phase time over that delay
     - 125 C
     - 806
     - 1108
     - 1507
     -
   * - Reading shift that the comparator delay causes
     - 125 C
     - 0.13
     - 0.13
     - 0.18
     - C
   * - Kick of sense above vdd when the precharge switch opens
     - 25 C
     - 3.6
     - 5.3
     - 7.3
     - mV
   * - Comparator noise, input-referred, in the first stage's bandwidth (estimate)
     - 25 C, 125 C
     - 289, 333
     - 290, 333
     - 290, 334
     - uV rms
   * - Share of that noise from the poly resistors (mostly the divider)
     - 25 C, 125 C
     - 15, 17
     - 15, 17
     - 15, 17
     - %

The comparator delay here is taken from the trip point of a ramp ten times slower than the ground phase, and differs from the ``delay`` testbench, which measures it in the core from the trip point of a DC sweep.

.. list-table:: Controller, routed by the stock OpenROAD flow on sky130hd at 32 MHz (``flow``, CI run 4)
   :header-rows: 1

   * - Parameter
     - Value
   * - Standard cells with taps, without fill
     - 863 cells, 6870 um2
   * - Die area at 40% utilisation
     - 14354 um2
   * - Detailed-route violations
     - 0
   * - Worst setup slack, slow corner (ss, 100 C, 1.60 V) and fast corner (ff, -40 C, 1.95 V), 5% derate
     - +18.542 ns, +23.980 ns
   * - Worst hold slack, slow and fast corner, 5% derate
     - +1.048 ns, +0.156 ns

The reading noise is an estimate from an ngspice ``.noise`` analysis, because ngspice has no periodic noise analysis and its devices are silent in transient. No transient run shows noise.

Plots
-----

``make plots`` draws the plots below from a sign-off run's folder (build/signoff/tsense/spec by default, ``PLOT_SPEC`` to change it) with scripts/datasheet_plots.py, into doc/img. It stops with an error, and draws nothing, when an input is missing or garbled.

.. image:: img/log_ratio.png
   :alt: L against temperature at each corner

L against temperature at each corner, from the ``monotonic`` testbench on the extracted cells (CI run 4). Each corner runs at its own process, supply and passives from 25 to 125 C.

.. _Trim plot:

.. image:: img/trim_shift.png
   :alt: Reading shift of every trim code at each corner

Reading shift of every trim code against code 15 at 27 C, from the VBIAS of each code in the ``trim`` testbench (CI run 4) through the readout curve.

.. image:: img/trim1_error.png
   :alt: Reading error after one-point trim against temperature

Reading error after one-point trim against temperature at each corner, at 1.62, 1.8 and 1.98 V, with the code chosen at 27 C and 1.8 V and without the noise estimate. From the model, ``model`` testbench, CI run 10 (commit 13a3bed), drawn from that run's folder by scripts/datasheet_plots.py with ``--plots error``.

.. image:: img/supply_current.png
   :alt: Analog supply current against temperature

Analog supply current (vdd and vref together) with the core enabled, taken in Settle before the bias phase, against temperature at each corner's process and at each supply. It comes from the extracted cells in the ``release`` block run of the ``model`` testbench, CI run 4. While a phase runs, the current differs from this only by the discharge of the 0.8 pF sense node.

Under-range and faults
----------------------

In the forced normal range, below 25 C the leakage of M1 falls until the ground phase no longer ends within 10 s. The controller then ends the conversion with under_range set, and there is no reading. The temperature at which this starts depends on the corner:

.. list-table:: Under-range onset (model)
   :header-rows: 1

   * - Corner
     - The ground phase passes 10 s below
     - Run
   * - tt
     - -20.3 C at 1.8 V (-22.3 C at 1.62 V, -19.1 C at 1.98 V)
     - ``model``, CI run 8
   * - ss_cold process
     - -8.4 C at 1.8 V (-9.8 C at 1.62 V, -7.2 C at 1.98 V)
     - ``model``, CI run 8
   * - ff_hot process
     - -34.1 C at 1.8 V (-36.9 C at 1.62 V, -32.5 C at 1.98 V)
     - ``model``, CI run 8

Between that onset and 25 C a conversion can end normally, but the reading lies outside the fitted range of the readout curve. Treat any reading below 25 C as below 25 C.

In the normal range the bias phase ends within 4.71 s at -40 C at every corner at its own supply (``cold`` testbench), and within 6.66 s on the slow process at 1.62, 1.8 and 1.98 V over 10 mismatch samples (``cold_supply`` testbench), both on the extracted cells in CI run 8. A bias phase that passes 10 s therefore means a comparator that never fires, such as a dead bias or an open threshold tap, and the controller sets fault beside under_range so that such a die never reads as a cold one.

.. list-table::
   :header-rows: 1

   * - Event
     - under_range
     - fault
     - Conversion
   * - Ground phase passes 10 s
     - 1
     - 0
     - ends, t_bias is valid
   * - Bias phase passes 10 s
     - 1
     - 1
     - ends without a ground phase
   * - Synchronised cmp_out high at the release of pre_n (an edge within 2 cycles)
     - 0
     - 1
     - ends
   * - cmp_out stays high through Settle or Recharge for 10 s
     - 0
     - 1
     - ends

After a fault, check the supply, vref and en of the core before you start again.

Drawn cells
-----------

Four cells are drawn by Magic scripts in layout/ from the kit's device generators, and ``make layout`` writes them to build/layout/CELL.gds. The divider, the input buffers and the top level of the core are not drawn, so the area of the whole macro is not known yet. The sizes below are the bounding boxes of the GDS files that CI run 4 built, and for tsense_leak CI run 8, read with the klayout Python module.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width
     - Height
     - Area
   * - tsense_leak
     - 22.71 um
     - 27.46 um
     - 624 um2
   * - tsense_precharge
     - 2.96 um
     - 3.89 um
     - 11.5 um2
   * - tsense_gate_mux
     - 37.84 um
     - 11.10 um
     - 420 um2
   * - tsense_comparator
     - 101.40 um
     - 107.00 um
     - 10849 um2
   * - Four drawn cells together
     -
     -
     - 11904 um2

Each drawn cell has its own sign-off configuration. In CI run 4 all four had no DRC violation and matched in LVS. Antenna and density rules were not run. The pictures below are drawn by ``make pictures``.

.. image:: img/tsense_leak.png
   :alt: tsense_leak layout

.. image:: img/tsense_gate_mux.png
   :alt: tsense_gate_mux layout

.. image:: img/tsense_comparator.png
   :alt: tsense_comparator layout

.. image:: img/tsense_precharge.png
   :alt: tsense_precharge layout
