dac10 datasheet
===============

dac10 is a 10-bit voltage-mode R-2R DAC hard macro for SKY130. It runs from a 5 V analog supply and a 1.8 V logic supply, and it shares a 2.5 V reference and its analog ground with an ADC through 50 ohm lines on each side. A voltage-mode ladder draws a reference current that depends on the code, and any shared wire would turn that current into INL. dac10 keeps the current in both reference lines constant instead. A 6-bit auxiliary resistor DAC, built from the ladder's own 40 kohm unit, draws the complement of the ladder's current. Its code is computed by the macro's logic from the main code and loaded on the same CLK edge, so the ladder and the auxiliary DAC switch together. A two-stage Miller buffer with a PMOS input pair drives OUT into 10 kohm in parallel with 50 pF, and a beta-multiplier bias with start-up feeds it.

Block diagram
-------------

::

   D[9:0], CLK, RST_N        VCCD                              VDDA
   ------------------> +------------+  T[7:1] B[6:0]  +--------------+   +--------------------+
   PD ---------------->| dac10_ctrl |---------------->| dac10_ls x20 |-->| dac10_switch x21   |
                       | (logic)    |  A[5:0]         |              |   | ladder 15, aux 6   |
                       +------------+---------------->|              |   +--------------------+
   PD ------------------------------------------------> dac10_ls x1 --> PD5 to bias, buffer, switches
                                                       dac10_hold ----> HOLD to every switch
                                                                            |          |
   VREFH o--50 ohm line--*(star)--+---------------------+-------------------+          |
                                  | dac10_ladder_r 37 R | dac10_aux_r 63 R                |
   VREFL o--50 ohm line--*(star)--+---------------------+-----------------------------------+
                                    | LOUT (10 kohm source)
                                    v
                             +--------------+               +------------+
                             | dac10_buffer |---> OUT ----> | 10 kohm || |
                             +--------------+               | 50 pF      |
                                    ^ IBIAS                 +------------+
                             +--------------+
                             | dac10_bias   |
                             +--------------+

The ladder has a 3-bit thermometer segment of seven 2R legs and a 7-bit binary R-2R section. Every leg has its own switch to VREFH or VREFL, level-shifted from the VCCD logic. Both resistor arrays are drawn as interdigitated units with dummies, and the buffer and the bias are drawn with their matched devices as common-centroid or interdigitated groups. A supply-good detector (dac10_hold) holds every leg switch off while VDDA ramps, and holds the macro in power-down while VCCD is absent.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDDA, VSSA
     - supply
     - 4.5 to 5.5 V, 0 V
     - analog supply and ground (substrate)
   * - VCCD
     - supply
     - 1.62 to 1.95 V, or 0 V in sleep
     - logic and level-shifter input supply
   * - VREFH, VREFL
     - input
     - 2.5 V, 0 V
     - shared reference and its analog ground, each reached through a 50 ohm line
   * - D[9:0]
     - input
     - VCCD
     - code, loaded on the rising edge of CLK
   * - CLK
     - input
     - VCCD
     - update clock, 20 MHz
   * - RST_N
     - input
     - VCCD
     - reset, active low, asynchronous
   * - PD
     - input
     - VCCD
     - power-down, active high, changed with the code (see Timing)
   * - OUT
     - output
     - 0 to 2.5 V
     - buffered output, high impedance in power-down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA
     - 4.5
     - 5.0
     - 5.5
     - V
   * - VCCD
     - 1.62
     - 1.8
     - 1.95
     - V
   * - VREFH against VREFL
     -
     - 2.5
     -
     - V
   * - Resistance of each reference line
     -
     - 50
     -
     - ohm
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - CLK frequency
     -
     - 20
     -
     - MHz
   * - Load on OUT
     -
     - 10 kohm in parallel with 50 pF
     -
     -

Every figure was simulated at three corners: tt (5.0 V, 27 C, VCCD 1.8 V), slow_cold (ss, 4.5 V, -40 C, resistors and capacitors high, VCCD 1.62 V) and fast_hot (ff, 5.5 V, 105 C, resistors and capacitors low, VCCD 1.95 V). Each block's shortest bench was also run once at seven crossings of these ranges, which are listed in the recorded runs under Crossings.

Connecting the reference
------------------------

Connect VREFH to the shared 2.5 V reference and VREFL to its analog ground. The macro expects about 50 ohm in each line, as the benches model them. Both lines enter the macro at a star point, and the ladder and the auxiliary DAC each branch from there. The compensation holds the current in each line at 1.771 VREFH/R whatever the code, which is 110.7 uA with the nominal 40 kohm unit and 99 to 123 uA over the corners. The drop across each line is then constant, so it shows up as an offset and gain error of a few millivolts and not as INL. VREFL sits about 5.5 mV above the far ground at tt, and OUT at code 0 follows it.

Because the load is constant from reset on, the ADC that shares the reference sees no change in its reference level when you change the code. The compensation cancels static current only. Each update still moves charge through both lines, and the peak line current of an update reaches about 1 mA (see line_current_peak in the results). If the ADC samples its reference while the DAC updates, decouple the reference at its source or schedule conversions away from CLK edges that change the code. In power-down every leg is parked at VREFL, so the macro draws no current from VREFH, and the line load steps by the full constant load when PD changes.

The reference may be present before VDDA rises. While VDDA is below its release threshold (3.45 to 3.85 V on a slow rise over the corners, and at most 4.12 V under 20 mismatch samples at slow_cold), dac10_hold keeps both sides of every leg switch off, so the ramp does not short the shared reference through the legs.

Timing
------

.. list-table::
   :header-rows: 1

   * - Signal
     - Behaviour
   * - CLK
     - The code on D[9:0] and its auxiliary code are loaded together on the rising edge, at up to 20 MHz (50 ns period). OUT settles within the settling time of the results, counted from that edge.
   * - D[9:0]
     - Must be stable around the rising CLK edge. The benches change D 25 ns before the edge through 100 ohm with 1 ns edges. The setup and hold slack of the routed logic are given by the flow rows of the results.
   * - RST_N
     - Low loads code 0 with its auxiliary code 57, so both reference lines carry their constant load from reset on. The benches release RST_N two CLK periods before the first update.
   * - PD
     - High parks every leg at VREFL, stops the bias and the buffer, leaves OUT at high impedance and stops the logic's clock through a clock-gate cell. The registers keep their code. After PD falls, OUT returns to the held code within 5 us (the wake rows). The analog blocks follow PD at once, whatever CLK does, but the clock-gate cell samples it while CLK is low, so change PD as you change D, from 1 ns to 25 ns after a rising CLK edge, or with CLK stopped. A change near a rising edge can clip the first gated clock pulse, and the routed logic is timed for PD as for D (the flow rows).

CLK may keep running in power-down. The clock-gate cell stops the registers, and its own clock pin and the logic's leakage draw 0.43 uA from VCCD at fast_hot with CLK at 20 MHz, in the supply bench's run with the routed logic at transistor level (recorded runs, Supply with the routed logic). After PD rises, the VDDA current falls with a time constant of about 0.7 us, so the power-down current is measured from 1.5 us after PD. The current with CLK stopped was not simulated.

VCCD may be switched off while VDDA stays up, for example in a sleep mode of the microcontroller. While VCCD is below its good level, dac10_hold cuts the inputs of every level shifter and presets each one, so the macro is in power-down whatever the logic's outputs do: the bias and buffer are off, OUT is at high impedance and every leg is parked at VREFL. The detector releases as VCCD rises through 1.27 to 1.36 V over the corners, and asserts again below 1.13 to 1.20 V. VDDA and VREFH then draw at most 0.42 uA (the sequence rows), and no reference line carries more than 0.31 mA above its settled level while VCCD ramps. The registers lose their code with VCCD, so hold RST_N low until VCCD is back, and release it before the first update. Reset loads code 0 with its auxiliary code 57, and the reference lines then carry their constant load again.

Results
-------

The table gives every row of the sign-off configurations, with its limit and its value at each corner. A mismatch row gives the worst of its fixed-seed samples at tt. The source says what was simulated:

* extracted arrays: the whole macro with both resistor arrays extracted and every other block from its schematic, as the previous landing's table reads,
* drawn cells extracted: the whole macro with both resistor arrays, the buffer and the bias extracted from their layouts with their wiring capacitance, and the hold, the level shifters and the switches from their schematics with estimated wire loads,
* schematic: every block from its schematic,
* cell alone, RC extraction (array, RC extraction in the previous landing's table): one resistor array alone, extracted with its wire resistance,
* cell alone, extracted: the buffer or the bias alone, extracted with its wiring capacitance,
* model: the real-number model, with parameters from block runs at the same corner,
* RTL in Icarus, routed netlist in Icarus: the logic's self-checking bench and reset test,
* routed logic, OpenROAD reports: timing and routing checks of the placed and routed logic.

A stretch row is a goal beyond the specification and gates nothing. A row marked open stands on the list of open items.

.. include:: datasheet_table.rst

The table and every plot except the layouts come from the CI run of commit e6e3f1b, which ended SIGNOFF PASS on the macro, on both arrays, on the buffer and on the bias, with every planted fault caught. In that run signoff noted operating points from ngspice's transient fallback in the noise, loop, tran, settle, wake, charge and supply benches, an open item. Compensation brings the INL at tt from 0.88 LSB down to 0.039 LSB in that run.

.. figure:: dac10_linearity.png

   INL and DNL against code at tt, with and without compensation (dc bench).

.. figure:: dac10_iref.png

   VREFH line current against code at tt, with and without compensation (dc bench).

.. figure:: dac10_settle.png

   OUT on the step from code 16 to 1008 and back at every corner (settle bench).

.. figure:: dac10_wake.png

   OUT after PD falls, at codes 1008 and 16 at every corner (wake bench).

.. figure:: dac10_loop.png

   Buffer loop gain and phase at codes 16, 512 and 1008 at tt, into 10 kohm and 50 pF (loop bench).

.. figure:: dac10_model.png

   INL of the real-number model and of the transistors at tt, compensated and uncompensated (model bench).

What was not measured
---------------------

* The noise of the clocked logic and of the charge that updates move through the reference lines. The noise row is a .noise analysis at code 512, which sees only the thermal and flicker noise of the analog devices, and ngspice's devices are silent in a transient run.
* The resistance of the straps inside the resistor arrays, in the rows of the whole macro. Those rows see the arrays' wiring capacitance only. The strap resistance is judged on each array alone (ladder_inl and aux_ratio), where it sets the arrays' INL and ratio error.
* The wiring of the switches, level shifters and hold, which are not drawn yet and carry estimated wire loads.
* The power-down current with CLK stopped.
* Mismatch of the transistors away from tt, and beyond 20 samples. The resistors' mismatch over 1,000 draws is recorded with the model (recorded runs, Real-number model). The hold's two rows under 20 mismatch samples at slow_cold run from make hold-mismatch and not in CI (recorded runs).
* VDDA ramping while VCCD is absent was simulated only with VDDA rising in 10 us (the sequence bench), and the VDDA ramps of the hold bench run with VCCD present.

What stays open
---------------

One item stands on the list of open items and is still run and printed: the peak line current of an update, a stretch row of 1 mA of the project's own, which reads 1.048 mA at fast_hot in the CI run of commit a6445d7 after three attempts on the gate-driver lengths (design failure notes). It gates nothing. Every other row is met in that run.
