Design review
=============

The plan of dac10 was reviewed before any design work by readers who had no part in it and who were given only the specification and the plan. They worked concrete cases by hand and with nodal solves of the ladder. No SPICE was run in the review. The table keeps each fault that they could show, the change made to the plan, and the run or test that now covers it. A second reading of the plan added the cases S1 and S2.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Wire that carries the ladder current alone is not compensated, and a capacitance-only extraction cannot see it. At 10 ohm per side it costs 0.17 LSB of INL, and at 14 ohm per side with switches at their budget the 0.4 LSB limit is reached.
     - serious
     - The auxiliary DAC taps the star points where the reference lines enter. The ladder-only rails are kept under 3 ohm per side and are carried in dac10_array as the kit's metal 3 resistors (2.3 ohm each at 200 um).
     - dc bench at tt with the rails at 0, 3 and 10 ohm per side (recorded run), and the inl row at every corner.
   * - R2
     - At code 16 the output sink leaves saturation, the second stage gain falls below one and the loop slows to about 1 MHz. With the bias at 0.6 of its typical value at slow_cold the 1008 to 16 step can take 1.75 to 2.5 us.
     - serious
     - Slew rate of at least 4 V/us and loop bandwidth of at least 1.5 MHz at code 16 at every corner. The sink stays near saturation down to 0.1 V. Settling and wake are budgeted at slow_cold and code 16.
     - loop bench at codes 16, 512 and 1008 at every corner, settle bench with each direction printed, wake bench.
   * - R3
     - A dead or parked macro passes most rows, because OUT sits at 0 V and reads as settled.
     - serious
     - Every bench checks its own run against absolute values and prints no figure otherwise: settled output within 20 mV of 2.5 c/1024, span within 2% of 2.4219 V, bias current within 30% of its design value, buffer gain within 0.1 dB of 0 dB.
     - measurement tests with dead inputs, and the planted faults startup_disabled and pd_shifter_stuck.
   * - R4
     - The start-up row gave no time origin for the supply ramps, so it either always failed or passed a bias that never starts.
     - serious
     - Ramps are timed from VDDA rising through 4.5 V until the bias current enters and stays within 5% of a final value that lies within 30% of its design value.
     - startup bench at every corner, and the fault startup_disabled.
   * - R5
     - The power-down figure left out the logic, whose running clock alone would draw about 8 uA.
     - moderate
     - PD stops the logic clock through the kit's clock-gate cell. The supply figures wait for the synthesized netlist at transistor level.
     - supply bench at fast_hot once that netlist exists (pending).
   * - R6
     - Thermometer switches of the bit-6 size give 0.125 LSB INL and 0.144 LSB DNL at the major carries.
     - moderate
     - Thermometer switches are twice the bit-6 width.
     - dc bench DNL at codes 128, 256 and 512 at tt (recorded run).
   * - R7
     - While VDDA ramps with the reference present, up and down switches can conduct together and a PMOS well on VDDA is forward-biased from VREFH.
     - moderate
     - Up-switch PMOS wells are tied to VREFH. The first cut read 2.79 mA at tt on the ramps, so dac10_hold now holds the leg switches off until the supply is good (case V5).
     - hold bench at every corner, which prints the peak current in both lines.
   * - R8
     - 100 codes held 3 us with a free-running clock need about 1.6e5 time points.
     - moderate
     - Each code is held 2.5 us, the clock runs in bursts around each update, and tran uses a 10 ns step with an explicit maximum step.
     - tran bench with its CPU time recorded.
   * - R9
     - Four codes lie within 7.3e-4 of a step from a rounding tie, so a shortened constant or 12 fractional bits flip codes.
     - moderate
     - The constant 1.771 is stated once and the ladder current carries 18 fractional bits, which hold it exactly.
     - logic bench over all 1024 codes, which prints the smallest distance to a tie.
   * - R10
     - The reference-current budget counted one rounding twice.
     - moderate
     - The budget is one auxiliary step (1.76%), switches 1.4% and margin 8.8%.
     - dc bench iref_pp at every corner.
   * - S1
     - After PD is released at code 0 or 16 the input error is only millivolts, and the driver gate, parked at VDDA, would move at about 0.1 V/us, so OUT could stay 2 LSB off for about 10 us. The full-scale fall from 1023 to 0 has the same fault during its slew.
     - serious
     - A clamp in dac10_buffer pulls the driver gate down whenever the driver carries less than about 5 uA, so the gate waits near conduction after wake-up and falling slews.
     - the project's rows wake_low_code (codes 0 and 16) and settling_full_scale (0 to 1023 and back) at every corner.
   * - S2
     - No planned run sets the passives against the transistors. At ss, -40 C and 4.5 V with low resistors the bias current rises while the PMOS pair has the least headroom at a 2.5 V input.
     - moderate
     - The bias no longer follows 1/R squared (see the note on the bias current spread), and the crossings ss at -40 C and 4.5 V with low passives and ff at 105 C and 5.5 V with high passives are run once for every block's shortest bench.
     - make crossings, recorded on the page of recorded runs.

Review of the first circuit
---------------------------

After the first circuit was complete, it was read again against the specification by a reader who had no part in it, with short single-corner simulations of the update transients, the supply ramps, the level shifter, wake-up and code 0, and the revised plan was worked by hand and with a nodal solve of the ladder. The cases V1 to V8 below were each checked before the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Each update moves charge through the shared lines. The up PMOS gates of the thermometer legs swing by VDDA while their sources sit on VREFH, and every switched leg node swings by 2.5 V. At tt a 0 to 1023 update draws 13.85 pC from VREFH, and the step back drives 17.9 mA into VREFL (a peak of about 900 mV on an undecoupled 50 ohm line).
     - serious
     - Every final gate driver of the leg switches is a narrow long device scaled with the leg, so each big gate moves in tens of nanoseconds instead of one or two. The charge per update does not change, but its peak falls from 16 to 19 mA to 0.87 to 1.06 mA over the three corners. The peak is the project's own stretch row line_current_peak, met at tt and slow_cold.
     - charge bench at every corner, before and after the fix (page of recorded runs).
   * - V2
     - Reset cleared the auxiliary code together with the code, so the reference lines carried no load until the first update and the shared span moved by about 11 mV.
     - moderate
     - Reset loads the auxiliary code of code 0 (57), computed from the same constant as every other code.
     - reset test, which expects 57, and the logic bench.
   * - V3
     - The dc bench replayed the ladder voltage into the buffer through a B-source, an ideal source between two analog blocks.
     - moderate
     - The dc bench sweeps the connected core (arrays, switches, shifters, hold, bias and buffer with its load) in one circuit, at every corner and in every mismatch sample.
     - dc bench, and its curve at tt against the first circuit's split sweep (page of recorded runs).
   * - V4
     - Under the sign-off setup every point of a .dc sweep is a fresh operating-point solve. The buffer's cold solve needed gmin stepping at every point, so a connected sweep would cost about 1 s a point.
     - serious
     - The cold solve of the buffer alone still needs gmin stepping, even open-loop and without its clamp, adaptive sink or power-down devices. Its folded cascode with the cascoded PMOS mirror is the cause, and no circuit change was made. The dc bench instead sweeps in ranges of 64 codes and starts every point from nodesets on the buffer and hold nodes of an operating point at the range's centre, taken in the run of the range before.
     - dc bench, which prints the points in gmin stepping for every range and its CPU time (page of recorded runs).
   * - V5
     - While VDDA ramps with the reference present, the up and down sides of every leg conduct together: 2.79 mA from VREFH at tt and 4.03 mA at fast_hot. Releasing a hold dumps the legs' charge into VREFL, and a falling VDDA brings the shoot-through back.
     - moderate
     - dac10_hold, a supply-good detector with hysteresis, holds both sides of every leg off until VDDA is good, and asserts again on a falling VDDA. Each switch releases its down gate through its own long turn-on driver, over tens of nanoseconds.
     - hold bench with rising and falling ramps of 10 us and 1 ms, PD low and high, at every corner (the project's row ramp_current).
   * - V6
     - Wires inside the arrays are invisible to capacitance-only extraction. A 72 um strap of minimum metal 1 is about 64 ohm.
     - moderate
     - The drawn arrays use inner wires 1 um wide, put the series units of the ladder in the central slots, and list the longest strap of each leg in the layout scripts (at most 106 um, 5.6 ohm). Each array's own configuration extracts it with wire resistance.
     - dc bench on the extracted arrays at every corner; the rows ladder_inl and aux_ratio on each array alone, extracted with wire resistance, at every corner (page of recorded runs, section Drawn arrays).
   * - V7
     - The power-down budget did not close once the logic's leakage and its clock-gate cell were counted.
     - low
     - The budget is restated. The supply bench will simulate the routed logic at transistor level with the clock running into power-down, and the figure decides whether the clock must stop ahead of the clock-gate cell.
     - supply bench with the routed logic at fast_hot, once it exists (open item gate_netlist).
   * - V8
     - The note on wake-up at low codes said that code 0 settles at 1.3 to 2.7 mV because the clamp holds 5 uA in the driver.
     - low
     - The note is corrected from a run: code 0 sits at the VREFL pin voltage, with the clamp off.
     - dc bench at tt, which prints the output at code 0 (page of recorded runs).

Review of the connected sweep and the CI budget
-----------------------------------------------

The drawn-arrays work of an earlier attempt ran past CI's time limit three times. The causes were measured on the landed first circuit with short decks at tt, and the budget of each bench was read again against its measured CPU time.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V9
     - Every .dc point is a cold solve under the sign-off setup, and any deck that holds the buffer then gmin-steps the whole matrix. The connected core cost 1.2 to 1.6 s a code, so the dc bench alone would need about 7 CPU hours a CI run.
     - serious
     - The dc bench sweeps in ranges of 64 codes, each from nodesets on every buffer and hold node of an operating point at its centre. In the mismatch samples, six buffer nodes from a full-scale point of the buffer alone were not enough, and neither were the hold's two output nodes, so every node of both blocks is set.
     - dc bench CPU time at every corner and in a sample (page of recorded runs), and the CI time of the landing.
   * - V10
     - A Newton solve that starts near its answer stops at the default reltol, up to 0.94 mV (0.38 LSB) from the true output.
     - serious
     - Every dc sweep sets reltol to 1e-6 and vntol to 1e-9.
     - the connected curve at tt against the first circuit's split sweep (page of recorded runs).
   * - V11
     - The connected sweep at slow_cold and the ranges at the ends of the code had not been timed, and a range that falls back to cold solves adds minutes to every sample.
     - serious
     - The budget is 10 CPU minutes a corner. The bench prints the points in gmin stepping for every range, so a range that falls back is seen in every log. Under CI's load the corners take 10.6 to 11.7 CPU minutes and the samples 5.5 to 6.4 against 3.5, and CI still ends in 36 minutes.
     - dc bench CPU time and gmin-stepping counts at all three corners and in every sample of a sign-off run (page of recorded runs).
   * - V16
     - Moving every VDDA ramp out of the startup bench would leave the locked start-up row's ramp clause unmeasured.
     - moderate
     - The startup bench keeps PD release and the rising ramps with PD low that its row names. The hold bench runs the rising and falling ramps with PD low and high and prints the line currents.
     - startup and hold benches at every corner, and the fault startup_disabled on the startup row.

Review of the CI budget for the model and the hardened logic
------------------------------------------------------------

The remaining parts were read against the CI budget by hand calculation before they were built. Each finding below was then checked by timing the part at one corner.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V12
     - A model bench that repeats the connected sweep compensated and uncompensated costs 7.5 to 11 CPU minutes a corner, and without the dc bench's ranges, nodesets and tolerances each code is a cold solve (41 to 55 minutes a corner) with up to 0.38 LSB of solver error against a 0.15 LSB row.
     - serious
     - The model bench calls the dc bench's own sweep, with its ranges, nodesets and tolerances, over every code compensated and 144 codes uncompensated (every eighth code and the code below each multiple of 64).
     - model bench CPU time at tt (396 s, of which 390 s in the connected sweep) and the agreement rows at every corner (page of recorded runs).
   * - V13
     - The supply bench with the routed logic costs about 5 CPU minutes a simulated microsecond, so a run from reset through a few microseconds of clock is the longest single run.
     - serious
     - The deck starts from an operating point with the registers held at code 512 by initial conditions on their slave latches, averages power over ten clock cycles, raises PD and averages the current over ten cycles from 0.2 us after it, 1.3 us in all. KLU is used in this deck only, because it runs no .noise.
     - supply bench time at fast_hot and tt (page of recorded runs).
   * - V14
     - A fault that moves a model figure can only be caught on the model bench, 20 CPU minutes rerun at three corners, and a thermometer up PMOS at half width reaches the model and the transistor curve alike, so the agreement rows need not fail.
     - serious
     - The params bench makes the block runs alone (5 s of CPU a corner) and prints every switch size's up and down resistance, and the largest up-down difference scaled to the bit-6 size is held to 25 ohm. The planted fault up_pmos_half_width draws every up PMOS at half width and is aimed at that row.
     - the fault up_pmos_half_width failing switch_matching in the sign-off run.
   * - V15
     - At their lines the benches add up to about 240 CPU minutes, the flow runs twice, and 30 minutes on 8 cores cannot be met.
     - moderate
     - The budget is restated with the flow in the build and in its bench, and CI is held under 60 minutes wall, with `nproc` logged.
     - CI wall and CPU time of the landing (page of recorded runs).

Review of the landed macro and of the revised plan
--------------------------------------------------

One reviewer who had no part in the design read the landed cells, benches and recorded runs and the logs of a clean-clone CI run, and ran short probe decks of its own at one corner at a time (cases W1 to W6). A second reviewer read the revised plan against the specification, the landed files and the sign-off command's help, by reading alone (cases X1 to X5). The cases that a later landing closes say which part of the work takes them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - VDDA rises in 10 us with VCCD at 0 V, the reference present and PD and every logic output at 0 V. Every shifter has both latch inputs low and the hold senses VDDA alone, so it releases. At slow_cold PD5 sat at 1.65 V, a shifter output at 1.21 V and VDDA drew 11.6 mA, and at fast_hot the macro was fully on. PD cannot be asserted and the registers are undefined when VCCD returns.
     - serious
     - dac10_hold also senses VCCD with a stack of thirteen long NMOS units against one unit of its reference. It releases at 1.27 to 1.36 V over the three corners and asserts again at 1.13 to 1.20 V. While VCCD is low it cuts both pull-downs of every shifter and presets every latch, so PD5 is high, the bias and buffer are off and every leg is parked at VREFL. The whole hold draws 0.100, 0.065 and 0.189 uA at tt, slow_cold and fast_hot. Reset is still needed once VCCD returns, as after power-up.
     - sequence bench at every corner with its rows sequence_absent_current (2 uA) and sequence_ramp_current (1 mA), and the design failure note on shifters without VCCD.
   * - W2
     - The operating points of tran, settle, wake and charge at slow_cold, and of loop at tt and slow_cold, converged only by ngspice's transient fallback after gmin and source stepping failed.
     - serious
     - The cause is the buffer's cold solve. From a zero start its cascoded PMOS mirror needs gmin stepping even with the buffer alone, and with the shifters and the hold in the matrix that stepping fails at slow_cold. The tran, settle, wake, charge, loop and noise decks, and the first operating point of the dc sweep, now set nodesets on the buffer's mirror and driver gates relative to VDDA, so each operating point was a DC solution with the hold's first threshold stack. The phase margins read the same to 0.03 degree before and after. With the hold's reworked threshold (case W6) the fallback came back in the CI run of the landing: in the noise and loop benches at every corner, in the tran, settle, wake and charge benches at slow_cold, in the charge and supply benches at tt, and nodesets on the hold's own nodes did not mend it. This case stays open.
     - the design failure note on operating points, the CI run of the landing (page of recorded runs), and the open item operating_points.
   * - W3
     - In power-down a moving D still toggles the auxiliary-code adder, which no bench has run, and the figure with CLK stopped was never simulated.
     - moderate
     - Not built in this landing. The logic will gate D with PD ahead of the adder, and the supply bench will run its power-down window with D toggling.
     - the work that draws the remaining leaves.
   * - W4
     - The model's mismatch record varies the resistors only, and its worst DNL over 1,000 draws is 0.684 LSB against 0.75.
     - moderate
     - Not built in this landing. The record will also draw the switches' up and down resistance from block runs under mismatch, over at least 4,000 draws.
     - the work that assembles the hard macro (make model-mismatch, recorded runs).
   * - W5
     - signoff marks every row "met on the schematic" because five leaf cells have no layout, and the clean-clone CI run took 59.6 minutes on a second machine.
     - moderate
     - dac10_buffer and dac10_bias are drawn and simulated as extracted in every row of the macro. dac10_hold, dac10_ls and the switch sizes remain, so the rows still read "on the schematic". signoff starts the runs in the order of the configuration's rows, with the locked rows first, so the tran runs cannot be moved ahead of the dc runs from the project's files.
     - each drawn cell's configuration, the timing of the dc and tran benches at slow_cold before and after, and the CI time of the landing (page of recorded runs).
   * - W6
     - Under 20 mismatch samples at slow_cold one sample drew 1.18 mA into VREFL on the 1 ms fall, three released at 3.42 V but asserted near 3.9 V, and the latest release on a 10 us rise was 4.49 V. The nominal thresholds spread from 2.6 V at fast_hot to 4.1 V at slow_cold.
     - moderate
     - The inverted hysteresis came from a starved reference: the start-up kick disarms near 1 V of VDDA, and in some samples the nanoampere reference then stays off for hundreds of microseconds, with the stack's drops shrunk, so the hold releases early on the 1 ms rise. A detector of a starved reference now re-arms the kick and holds the hold asserted, the threshold stack is made of long units near their zero-temperature-coefficient point, and every reference unit is 4 um long. The third of three attempts meets both rows under 20 samples (worst 0.708 mA and 4.118 V), and the nominal release spreads from 3.45 V at fast_hot to 3.85 V at slow_cold. The 20 runs cost about 30 CPU minutes, so the rows run from make hold-mismatch and not in CI, which the list of open items says.
     - ramp_current_mismatch (1 mA) and hold_release_mismatch (4.3 V) under 20 samples at slow_cold, from make hold-mismatch (page of recorded runs), and the hold and startup benches at every corner.
   * - X1
     - The planted circuit faults patch schematics that the plan stops simulating once each cell is drawn.
     - serious
     - startup_disabled now makes the same slip in the bias's schematic and its layout script, and its run rebuilds the layouts, so LVS still matches and the extracted bias has no start-up. up_pmos_half_width and pd_shifter_stuck move with the switch and the shifter when those are drawn.
     - signoff's faults check in the sign-off run of the landing.
   * - X2
     - With dac10_core the only extracted leaf, the loop bench cannot break the loop at the buffer's inverting input, and the startup bench cannot meter the bias current.
     - serious
     - Taken by the work that assembles the hard macro, which brings both nets out as ports of dac10_core.
     - the stability and startup rows on the extracted core.
   * - X3
     - A capacitance-only extraction of the assembled core sees no rail resistance, and plain metal between a star point and the ladder shorts the two nets.
     - serious
     - Taken by the work that assembles the hard macro, which draws the rails with the kit's metal-resistor marker and extracts the core with its wire resistance.
     - a row of the core's own configuration at every corner.
   * - X4
     - A guard ring around each device contradicts the buffer's schematic, whose input pair has its body on tail and XMK3 on drive.
     - serious
     - The buffer's input pair and its dummies sit in one n-well on tail inside one ring, XMK3 in an n-well of its own on drive, and each other matched group in one ring on its body net.
     - the buffer's LVS in its own configuration, and its offset row.
   * - X5
     - A reset device in each shifter fights the shifter's own pull-downs while VCCD sits between 0 V and its good level, so both latch nodes go low and PD5 and PD5B rise together.
     - serious
     - The signal that presets the latch also cuts both of its pull-downs through a series NMOS in each.
     - sequence bench at every corner, which holds VCCD at 0, 0.6, 1.0 and 1.2 V and ramps it slowly both ways.
