Recorded runs
=============

These runs were made once, outside CI, on the schematic netlists, with the command given under each heading. Each was run at the typical corner (tt, 5.0 V, 27 C) unless the heading names another. Where a later change of the circuit moves a figure, the run is made again and this page is updated.

Ladder-only rails (review case R1)
----------------------------------

The dc bench was run with the ladder-only rails of dac10_array at three lengths of metal 3, 4 um wide, set through ``DAC10_RAIL_UM``::

    DAC10_RAIL_UM=864.1 signoff sim signoff/dac10.toml dc --corner tt --samples 0

.. list-table::
   :header-rows: 1

   * - Rail per side
     - INL (LSB)
     - DNL (LSB)
     - Uncompensated INL (LSB)
     - iref_pp (%)
   * - 0 ohm (0.01 um)
     - 0.034
     - 0.043
     - 0.837
     - 2.375
   * - 3 ohm (259 um)
     - 0.049
     - 0.032
     - 0.887
     - 2.377
   * - 10 ohm (864 um)
     - 0.160
     - 0.078
     - 1.003
     - 2.383

The slope is about 0.013 LSB per ohm of each rail, close to the 0.015 LSB of the nodal estimate. The rails of the design (200 um, 2.3 ohm) give 0.039 LSB.

Planted circuit faults (review case R3)
---------------------------------------

Each fault patch was applied to a copy of the project, which was then built and run with::

    signoff sim signoff/dac10.toml startup settle wake tran noise --corner tt --samples 0

.. list-table::
   :header-rows: 1

   * - Bench
     - Clean
     - startup_disabled
     - pd_shifter_stuck
   * - startup (time_us)
     - 0.172
     - no figure
     - no figure
   * - settle (time_us)
     - 0.784
     - 0.784
     - no figure
   * - wake (time_us)
     - 1.375
     - no figure
     - no figure
   * - tran (error_lsb)
     - 0.035
     - 0.035
     - no figure
   * - noise (vn_nv)
     - 41.6
     - 41.6
     - no figure

With the start-up disabled, settle, tran and noise still pass, because each of them begins from a DC operating point, and ngspice finds the running state of the beta multiplier there. The fault is caught where the bias must start by itself: on PD release and on the supply ramps (startup), and after power-down (wake). With the PD shifter stuck high every bench that needs the macro alive prints no figure.

Buffer loop and step directions (review case R2)
------------------------------------------------

::

    signoff sim signoff/dac10.toml loop settle --corner tt --samples 0

.. list-table::
   :header-rows: 1

   * - Code
     - DC loop gain (dB)
     - Unity-gain frequency (MHz)
     - Phase margin (deg)
   * - 16
     - 75.1
     - 2.70
     - 60.3
   * - 512
     - 92.8
     - 4.58
     - 62.0
   * - 1008
     - 92.8
     - 4.51
     - 65.6

Settling to 0.5 LSB takes 0.600 us from code 16 to 1008 and 0.784 us back. The full-scale steps take 0.614 us from 0 to 1023 and 0.932 us back.

DNL at the major carries (review case R6)
-----------------------------------------

From the dc bench at tt (``signoff sim signoff/dac10.toml dc --corner tt --samples 0``), with matched resistors: +0.0134 LSB into code 128, +0.0081 LSB into code 256 and -0.0004 LSB into code 512.

CPU time of tran and dc (review case R8)
----------------------------------------

In the run of ``.ci/run`` on a fresh clone, on 8 cores with nothing else running, the tran bench took 230 s (tt), 234 s (slow_cold) and 214 s (fast_hot) of analysis time in one ngspice thread each (``rusage time`` in its log), with 100 codes held 2.5 us each, a 10 ns step and a 10 ns maximum step. That is within the 5 minutes that the plan allows a corner. The dc bench is not: it took 236 s (tt), 234 s (slow_cold) and 198 s (fast_hot) of CPU time against a 2 minute target, and 107 to 139 s for each mismatch sample, which sweeps only the compensated code. In its sweep of the buffer over the ladder voltages, every point needs ngspice's gmin stepping, and no option tried (iteration limit, tolerances, gmin, shunt resistance) removed that. The whole of ``make check`` took 765 s.

Noise against a hand estimate
-----------------------------

The kit can give a fully-on nfet_g5v0d10v5 negative thermal noise, and the down switches sit in the ladder's signal path, so the noise bench was checked by hand at tt. The ladder is a 10 kohm source, which gives 12.9 nV/rtHz at 27 C. The buffer's own input noise at 10 kHz is 39.5 nV/rtHz, from the development bench of the buffer, which the project does not keep. Together they give 41.5 nV/rtHz, and the noise bench (``signoff sim signoff/dac10.toml noise --corner tt --samples 0``) reads 41.6 nV/rtHz.

Peak reference current on supply ramps (review case R7)
-------------------------------------------------------

From the startup bench at tt, the VREFH line carries up to 2.79 mA during the 10 us and the 1 ms VDDA ramps, with the shared reference present. While VDDA is below about 1.6 V the up-switch PMOS cannot be turned off, and the down NMOS devices turn on as VDDA rises, so both conduct together. This is above the 1 mA at which the plan holds the down switches off until the supply is good. That hold is not built yet and is on the list of open items.

Crossings
---------

Each block's shortest bench was run once at the crossings that CI does not run, with ``make crossings`` (the configuration in ``signoff/crossings``). Every crossing corner holds the low VCCD of 1.62 V except sf, fs (1.8 V) and ff_hot_high_passives (1.95 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, VDDA, temperature, passives
   * - ss_hot
     - ss, 4.5 V, 105 C, high
   * - ff_low_supply
     - ff, 4.5 V, 105 C, low
   * - sf, fs
     - sf or fs, 5.0 V, 27 C, typical
   * - shifter_stress
     - ss, 5.5 V, -40 C, high
   * - ss_cold_low_passives
     - ss, 4.5 V, -40 C, low
   * - ff_hot_high_passives
     - ff, 5.5 V, 105 C, high

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Range over the seven crossings
   * - inl (LSB)
     - 0.4
     - 0.055
     - ss_hot
     - 0.037 to 0.055
   * - iref_pp (%)
     - 12
     - 2.62
     - ff_low_supply
     - 2.23 to 2.62
   * - settling (us)
     - 2
     - 1.11
     - ff_hot_high_passives
     - 0.71 to 1.11
   * - settling_full_scale (us)
     - 2
     - 1.21
     - ff_hot_high_passives
     - 0.75 to 1.21
   * - wake (us)
     - 5
     - 1.73
     - ss_hot
     - 1.17 to 1.73
   * - wake_low_code (us)
     - 5
     - 2.57
     - ss_hot
     - 1.51 to 2.57
   * - stability (deg)
     - at least 50
     - 53.4
     - ss_cold_low_passives
     - 53.4 to 64.3
   * - startup (us)
     - 2
     - 0.27
     - ss_hot
     - 0.15 to 0.27
   * - noise (nV/rtHz)
     - 60
     - 48.7
     - ss_hot
     - 35.7 to 48.7

Every crossing meets every row. The thinnest is the phase margin with low passives at ss and -40 C (53.4 degrees at code 512), where the bias current is highest and the unity-gain frequency rises to 6.0 MHz. This is the case of review S2. The next thinnest is ff at 4.5 V and 105 C (54.7 degrees).
