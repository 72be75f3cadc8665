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
     - Up-switch PMOS wells are tied to VREFH. The startup bench records the peak VREFH current during both ramps. The first cut reads 2.79 mA at tt, so the down switches must be held off until the supply is good. That hold is not built yet and stands on the list of open items.
     - startup bench at every corner (recorded run).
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
