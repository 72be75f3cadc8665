Recorded runs
=============

These runs were made once, outside CI unless the section says otherwise, with the command given under each heading, at the typical corner (tt, 5.0 V, 27 C) unless the heading names another. The present circuit is the first circuit with dac10_hold, the slower gate drivers of the leg switches and the drawn resistor arrays, which every bench simulates as extracted from their layouts. Runs made before the arrays were drawn are on the schematic netlists, and each section says which circuit it ran. Where a later change moves a figure, the run is made again and this page is updated.

CI run of this landing
----------------------

The ``.ci/run`` of commit e6e3f1b on a fresh clone, with an empty HOME, a copy of the shared folder beside it and nothing else running on the machine, exited 0 with SIGNOFF PASS on dac10 (4 of 4 planted faults caught), dac10_ladder_r (its layout fault caught), dac10_aux_r, dac10_buffer and dac10_bias, and 185 tests passed. ``make check`` took 4,325 s of wall time on 8 cores (``nproc``), 72 minutes, and the script and its children used 498 CPU minutes (493.3 user and 5.1 system). This misses the 60-minute CI budget, though it stays under the 120-minute hard limit. The macro's spec runs took 3,829 s and its fault runs 236 s, and its tran runs started only after 42 minutes. The dc bench took 1,020, 1,402 and 1,109 s of CPU time at tt, slow_cold and fast_hot and 552 to 880 s a mismatch sample, against 774, 863 and 738 s and 334 to 423 s in the CI run of commit a6445d7, with the same INL (0.0388, 0.0409 and 0.0498 LSB) and reference current (2.377, 2.325 and 2.485 %). The design failure note on the CPU time of the VCCD detector gives the cause. An earlier clean-clone run of commit 5302da3, without the merged buffer fingers and the nodesets on the VCCD-good lines, was stopped after 57 minutes of the macro's run with its dc bench at 1,604, 1,887 and 1,338 s a corner and 769 to 1,009 s a sample.

The datasheet's table and plots come from this run. The README's table is still that of the CI run of commit a6445d7, the previous landing.

The runs below record earlier landings.

The ``.ci/run`` of commit a6445d7 on a fresh clone, with an empty HOME, a copy of the shared folder beside it and nothing else running on the machine, exited 0. It ended SIGNOFF PASS on dac10, with all four planted faults caught (up_pmos_half_width among them, on the switch_matching row), and SIGNOFF PASS on dac10_ladder_r, with the layout fault caught, and on dac10_aux_r. 155 tests passed. ``make check`` took 2,940 s of wall time on 8 cores (``nproc``), including the build's flow run, and the script and its children used 329 CPU minutes (324.5 user and 4.7 system, from ``times`` at its end). The CPU time is over the plan's 240 minutes, and the wall time stays under 60 minutes. CPU time a run: dc 774, 863 and 738 s at tt, slow_cold and fast_hot, model 495, 572 and 487 s (over its 6 minutes a corner), params 5.0 to 5.6 s, and the flow bench 209 s on 3 cores (142 s wall). Analysis time of the supply bench with the routed logic: 513 s at tt and 475 s at fast_hot. The tran bench took 724, 959 and 821 s of analysis. The only missed row is the project's stretch row on the peak line current of an update, 1.048 mA at fast_hot, which gates nothing and stands in ``signoff/pending``. The datasheet's table and plots come from this run.

The ``.ci/run`` of commit 60cdd46 on a fresh clone, with an empty HOME, a copy of the shared folder beside it and nothing else running on the machine, exited 0. It ended SIGNOFF OPEN on dac10, with the three planted circuit and logic faults caught, and SIGNOFF PASS on dac10_ladder_r, with the layout fault caught, and on dac10_aux_r. 71 tests passed. ``make check`` took 2,362 s of wall time on 8 cores (``nproc``), and the script and its children used 239 CPU minutes (236.1 user and 3.2 system, from ``times`` at its end). The spec runs of dac10 took 2,178 s and its fault runs 160 s, and both array configurations took about 20 s together. The dc bench's 23 runs go first, eight at a time, and the three tran runs, which start only after them, take most of the rest. Later commits change only the documents and the open items without a colon in ``signoff/pending``, which no check reads.

CPU time a run: dc 622, 734 and 636 s at tt, slow_cold and fast_hot, and 334 to 423 s a mismatch sample. Analysis time a corner (tt, slow_cold, fast_hot): tran 700, 919 and 644 s, settle 115, 149 and 110 s, wake 131, 166 and 118 s, charge 162, 206 and 148 s, hold 36, 40 and 37 s, startup 19, 24 and 13 s, loop 9, 10 and 9 s, noise 12, 17 and 5 s, and supply 32 s at tt and 26 s at fast_hot. The ladder array's bench takes 2.5 s a run and the auxiliary array's 0.01 s. The tran bench misses its budget of 9 minutes a corner (10.7 to 15.3), and the dc bench misses its budgets of 10 minutes a corner (10.4 to 12.2) and 3.5 minutes a sample (5.6 to 7.1), which the CI budget of 60 minutes still holds.

The ``.ci/run`` of commit af645d7, which moves the array configurations' corners into one included file, names the arrays once in the Makefile and drops an unused import, ran on a fresh clone in the same way: exit 0, the same verdicts and faults, 71 tests passed, every figure the same to the last digit printed, ``make check`` 2,260 s of wall time on 8 cores and 242 CPU minutes (238.8 user and 3.3 system).

The ``.ci/run`` of commit 14e179b, which differs from 60cdd46 in how the build draws the layout images, in a comment of the array configurations and in the documents, gave every figure to the last digit printed in 2,202 s and 234 CPU minutes. The CI run of the previous landing, of commit 16e683b on the schematic arrays, took 2,271 s and 235 CPU minutes, and two earlier runs of that landing gave every figure to the last digit printed: that of commit a317d19, in 2,861 s, and that of commit 4fc7c41, in 2,178 s. Sections below that name one of those runs record the circuit before its arrays were drawn.

Drawn buffer and bias (review cases W5 and X4)
----------------------------------------------

``signoff run signoff/dac10_buffer.toml -j 1`` (the layout of commit 6f73cb9) finds no DRC error in KLayout's deck or in Magic's full rules and an LVS match of 40 devices and 8 ports, and the extraction adds 2,696 fF of wiring, most of it on the driver's gate (about 350 fF), the sink reference (390 fF) and the input pair's tail with its n-well (340 fF). The offset row reads 3.52 mV worst of 20 samples at tt on the extracted buffer (sigma 1.39 mV), against 2.57 mV (sigma 1.26 mV) on the schematic, and 0.049 mV without mismatch. ``signoff run signoff/dac10_bias.toml -j 1`` is clean in DRC, LVS and extraction (312.5 fF of wiring), and the bias current into the buffer's input device is 9.934, 8.783 and 11.443 uA at tt, slow_cold and fast_hot (0.66, 12.17 and 14.43 % from 10 uA). The schematic gives the same currents within 0.01 %.

Before the drawn cells replaced their schematics, the dc and tran benches were timed at slow_cold with and without them, four runs side by side with other simulations on the machine (``signoff sim signoff/dac10.toml dc`` and ``tran --corner slow_cold --samples 0 -j 1``, on the circuit of commit 797388d with the old hold, and on the same circuit with the buffer's and the bias's layout keys). The dc bench took 1,041 s of CPU time on the schematics and 1,242 s on the extracted cells, and the tran bench 1,375 s and 1,580 s. The extracted buffer holds 149 devices against 40 instances in the schematic, because every finger is its own device, which is where the extra time goes. The figures did not move: INL 0.0409 LSB, DNL 0.0313 LSB, reference current 2.325 % and the tran bench's error 0.0349 LSB in both.

The loop bench on the extracted buffer and bias (``signoff sim signoff/dac10.toml loop --samples 0``, the same circuit) reads a phase margin of 59.4, 60.5 and 53.6 degrees at tt, slow_cold and fast_hot, against 60.2, 60.8 and 54.8 on the schematics. The unity-gain frequency at code 512 and tt falls from 4.58 to 4.12 MHz with the extracted capacitance.

Order of the sign-off runs (review case W5)
-------------------------------------------

signoff starts the runs of a configuration in the order of its rows, with the rows of the locked limits first, because included files are merged with the limits first and the runs are handed to a pool of as many workers as ``-j`` gives, in that order (read in the command's source, which the project does not change). The locked rows put the dc bench's three corners and twenty samples first and the tran bench after the model bench, so the project's files cannot move the tran runs ahead. Rows of the project's own, such as the sequence rows, run last and fill the cores that the tran runs leave free.

Operating points (review case W2)
---------------------------------

Short operating-point decks of the settle, tran, wake and charge benches (each deck with a 2 ns transient, on the circuit of commit 5f9f498) repeated the fallback at slow_cold. A point that fell back took about 60 s, and tt and fast_hot converged by gmin stepping. With nodesets on the buffer's mirror node and driver gate at VDDA minus 1.35 V and 0.85 V, all four decks converged directly at all three corners, in about 5 s each. The loop bench (``signoff sim signoff/dac10.toml loop --samples 0``, the same circuit) read phase margins of 60.249, 60.778 and 54.815 degrees at tt, slow_cold and fast_hot before, with two fallback points at tt and two at slow_cold, and 60.270, 60.801 and 54.815 degrees after, with every point a DC solution by gmin stepping at worst. The dc bench's first operating point fell back at slow_cold too (its guide deck in the timing runs above), and the same nodesets make it converge directly.

These runs had the hold's first VDDA threshold stack. With the reworked hold of commit 5302da3, the CI run of commit e6e3f1b found the fallback again in the noise and loop benches at every corner and in the tran, settle, wake, charge and supply benches (see the design failure note on operating points).

Supply sequencing (review cases W1 and X5)
------------------------------------------

The sequence bench (``signoff sim signoff/dac10.toml sequence --samples 0``, the circuit of commit 6f73cb9, with the buffer and bias extracted) raises VDDA in 10 us with VCCD at 0 V and the reference present, holds VCCD at 0.6, 1.0 and 1.2 V, ramps it up, down and up again over tens of microseconds with RST_N low, then releases RST_N and loads code 512. Each run took 92 to 97 s of analysis.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - VDDA and VREFH current with VCCD absent or low, worst level (uA, row 2)
     - 0.122
     - 0.073
     - 0.422
   * - peak line current on the VCCD ramps (mA, row 1)
     - 0.295
     - 0.267
     - 0.308
   * - VREFH line current after reset (uA)
     - 110.68
     - 100.89
     - 123.06
   * - PD5 with VCCD at 0 V (V)
     - 5.0
     - 4.5
     - 5.5

Every shifter output sits at a rail with VCCD at 0 V (0 % of VDDA away from it). These runs had the hold's first VDDA threshold stack. A deck of the hold of commit 5302da3 alone, with VCCD ramped at 5 mV/us, finds the VCCD detector releasing at 1.275, 1.285 and 1.362 V and asserting at 1.131, 1.144 and 1.199 V at tt, slow_cold and fast_hot, and the whole hold drawing 0.100, 0.065 and 0.189 uA from VDDA. The CI run of this landing gives the sequence bench's figures with that hold.

Hold under mismatch (review case W6)
------------------------------------

``make hold-mismatch`` runs the hold bench under 20 mismatch samples at slow_cold with the rows ramp_current_mismatch (1 mA) and hold_release_mismatch (4.3 V), which CI does not run. The run of the hold of commit 5302da3, with the buffer and bias extracted (``signoff sim signoff/dac10.toml hold --corner slow_cold --samples 20 -j 4``, made while the two rows stood in the macro's configuration), met both rows: line current 0.256 to 0.708 mA and release on the 1 ms rise 3.713 to 4.118 V. Its 21 runs took 1,582 s of analysis with other simulations on the machine, about 30 CPU minutes with the netlist reads. The design failure notes give the three attempts.

Real-number model (review cases V12 and V14)
--------------------------------------------

The params bench makes the block runs of the model alone: the unit of each extracted array, the ladder-only rail, every switch size up and down at its operating voltage, the buffer's transfer at five levels, its loop's unity-gain frequency, its slew and its wake delay. At tt (``signoff sim signoff/dac10.toml params --corner tt --samples 0 -j 1``, commit 60086bc) it read a unit of 40,006 ohm in both arrays, a rail of 2.3145 ohm, 52.15 ohm up and 54.31 ohm down for the bit-6 switch, 26.06 and 27.14 ohm for the thermometer switch, a buffer offset of 0.056 mV with a gain of 1.0000 and a residual of 0.0014 LSB, a unity-gain frequency of 4.69 MHz, slew rates of 8.8 V/us rising and 9.9 V/us falling, and a wake delay of 0.75 us. The largest up-down difference, scaled to the bit-6 size (the switch_matching row, 25 ohm), was 2.17 ohm. The bench took 5.1 s of CPU time.

The model bench at tt (``signoff sim signoff/dac10.toml model --corner tt --samples 0 -j 1``, commit 60086bc) took 396.5 s of CPU time, of which 390.3 s was the connected sweep (1,168 points, none in gmin stepping), 4.5 s the block runs and 1.7 s the model. This is 6.6 CPU minutes against the plan's 6. The model's INL is 0.0408 LSB compensated and 0.8778 LSB uncompensated, against 0.0388 and 0.8752 LSB of the transistors (the latter from the dc bench). The largest difference of the INL curves is 0.0027 LSB compensated over codes 16 to 1008 and 0.0026 LSB uncompensated over the 142 codes of the sparse sweep between 16 and 1008. The model's VREFH current lies within 10.1 nA of the transistors'. The model's own wake (1.19 us) and full-scale settling (0.45 us) are shorter than the transistors' (1.37 and 0.84 us), because its buffer has only a slew rate and one pole, so no row judges them.

The planted fault up_pmos_half_width draws the up PMOS of every switch at half width. Run on a copy of the project through the params bench, it raised the bit-6 up resistance from 52.1 to 73.2 ohm at tt, and the switch_matching figure read 22.1, 38.6 and 14.3 ohm at tt, slow_cold and fast_hot, so the row fails at slow_cold. The thermometer switch then read 36.6 ohm up against 27.1 ohm down at tt.

``make model-mismatch`` (commit 60086bc) takes the unit's sigma from 1,000 units under the kit's mismatch model in each of two mismatch samples, and sweeps 1,000 draws of the model in each, with the numpy seed equal to the sample number. Only the resistors vary between draws. Each sample took 702 to 703 s of CPU time.

.. list-table::
   :header-rows: 1

   * - Sample
     - Unit sigma (%)
     - Worst INL (LSB)
     - Worst DNL (LSB)
     - Median INL and DNL (LSB)
     - Yield against 1 LSB INL and 0.75 LSB DNL
   * - 1
     - 0.1365
     - 0.627
     - 0.684
     - 0.267 and 0.251
     - 100 % of 1,000
   * - 2
     - 0.1321
     - 0.663
     - 0.503
     - 0.255 and 0.236
     - 100 % of 1,000

``make model-iref`` (commit 60086bc, 312 s of CPU time) steps the model through every pair of codes at tt. The worst static step of the VREFH current is 2.589 uA (2.370 % of the uncompensated span), between codes 516 and 787. If every leg that changes were open at once, the line would carry 110.9 uA (101.5 %) less or more, between codes 19 and 516. That is a static bound with no leg charge, and the charge bench gives the transient peaks.

Hardened logic
--------------

``make flow`` (the flow files of commit 1d1ce6d, run before that commit) takes dac10_ctrl through the kit's OpenROAD flow at 20 MHz on 3 cores in 126 s of wall time and 203 s of CPU time: 603 logic cells of 79 kinds (with the clock-gate cell kept), 143 tap cells and 1,097 fill cells. The worst setup slack of both corners is 8.86 ns (slow corner, code[1] to aux[4]), the worst hold slack 0.16 ns (fast corner, the aux[1] register to its output), and there are no detailed-route DRC, antenna or unrouted-net violations. Four runs gave the same figures, and so did the flow bench in the CI run of commit a6445d7. ``flow/cdl_to_spice.py`` converts the routed netlist into 5,694 transistors of the kit's cells, and ``flow/check_gates.py`` holds it in reset for 1 ns in ngspice (36 s of CPU time) and finds all 20 outputs at the reset code. The logic bench and the reset test on the routed netlist in Icarus read 0 failures and 0 unknowns. The same logic bench on a copy of the routed netlist with one and2_1 changed into an or2_1 read 248 failures.

Supply with the routed logic (review cases V7 and V13)
------------------------------------------------------

The supply bench simulates the routed logic at transistor level. ``benches/logic_state.py`` traces each output of the converted netlist back through its buffers to its register and writes an initial condition on the register's slave storage node, so that the operating point starts at code 512 with its auxiliary code 25. The clock runs throughout, the power is averaged over ten cycles from 0.1 us, PD rises at 0.6 us, and the current is averaged over ten cycles. With the initial condition on both the storage node and the output stage's input, the operating point fell into gmin stepping, which failed after 15 CPU minutes at fast_hot; with the storage node alone it took about a minute with KLU and 2.3 minutes without.

With the power-down window from 0.2 us after PD, as first planned, the run took 398 s of analysis at fast_hot and 310 s at tt, and read 2.743 and 2.298 mW, with 5.16 and 5.33 uA in power-down. A run to 2.3 us that wrote the supply currents showed that the current was still falling: VDDA's current falls with a time constant of about 0.7 us, from 7.2 uA at 0.2 us after PD to 0.9 uA at 1.6 us, VCCD draws 0.43 uA with the clock running, and VREFH 0.09 uA. The clock-gated logic costs almost no simulation time after PD (that run took 380 s of analysis), so the power-down window was moved to ten cycles from 1.5 us after PD, and the deck runs to 2.6 us. Run alone at fast_hot (the deck of commit 29feb6f) it took 377 s of analysis and read 2.743 mW and 1.344 uA. In the CI run of commit a6445d7 it read 2.298 mW at tt and 1.344 uA at fast_hot, in 513 and 475 s of analysis.

The clock keeps running into the clock-gate cell in power-down, because with it the logic's VCCD current is 0.43 uA at fast_hot, and the whole power-down current stays under the 2 uA of the stretch row. You need not stop CLK in power-down.

Drawn arrays (review case V6)
-----------------------------

``make layout`` draws dac10_ladder_r and dac10_aux_r with the Magic scripts in ``layout/``, from the kit's res_high_po_1p41 generator, and writes their GDS into the build. Each unit is its own device at a pitch of 2 um, and each row has two dummies at each end with both ends on VSSA and a substrate tap strip along both sides, tied to VSSA in metal 1. The two units of every 2R leg of the ladder sit mirror-symmetric about the row's centre, and the seven series units take the central slots. The legs of the auxiliary array are interleaved so that every leg is mirrored about the centre slot, which holds the single unit of leg 5. Inner wires are 1 um wide on metal 1, 2 and 3.

.. list-table::
   :header-rows: 1

   * - Array
     - Units and dummies
     - Size (um)
     - Area (um2)
     - Plan (um2)
     - Longest strap
   * - dac10_ladder_r
     - 37 and 4
     - 87.0 by 217.1
     - 18,884
     - 15,000
     - 106 um, 5.6 ohm (binary leg 1)
   * - dac10_aux_r
     - 63 and 4
     - 139.0 by 201.1
     - 27,947
     - 25,000
     - 83 um, 4.2 ohm (leg 4)

.. image:: dac10_ladder_r.png
   :width: 30%

.. image:: dac10_aux_r.png
   :width: 45%

``make layout`` renders both images from the built GDS with ``layout/render.py``, and ``make layout-png`` copies them here.

Every locked row now simulates both arrays as Magic extracts them, with their capacitance (263 fF of wiring on the ladder and 255 fF on the auxiliary array), and keeps one instance for each unit, so every unit keeps its own mismatch draw. The estimated 80 fF on LOUT became 70 fF for the wire from the array to the buffer, since the array's own share is now extracted. The ladder-only rails stay in dac10_array as the kit's metal 3 resistors. A capacitance-only extraction cannot see the straps' resistance, so each array also has a configuration of its own (``signoff run signoff/dac10_ladder_r.toml`` and ``signoff/dac10_aux_r.toml``) that extracts the array with its wire resistance and judges it alone: DRC in KLayout's and Magic's decks, LVS, the extraction and the rows below. The ladder bench drives each switch node to 2.5 V or 0 V through the on-resistance of its switch (54 ohm for bit 6, scaled with the switch's units) over all 1024 codes, and the auxiliary bench puts 2.5 V across every leg.

.. list-table::
   :header-rows: 1

   * - Row (own)
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - ladder_inl, matched units (LSB)
     - 0.1
     - 0.0102
     - 0.0093
     - 0.0113
   * - ladder_dnl_mismatch, worst of 20 samples at tt (LSB)
     - 0.75
     - 0.393
     -
     -
   * - ladder_inl_mismatch, worst of 20 samples at tt (LSB)
     - 1
     - 0.467
     -
     -
   * - aux_ratio, matched units (%)
     - 0.2
     - 0.0144
     - 0.0131
     - 0.0160
   * - aux_ratio_mismatch, worst of 20 samples at tt (%)
     - 1
     - 0.158
     -
     -

These figures come from the CI run of this landing. With matched units the ladder's INL and the auxiliary array's ratio error are set by the straps' resistance, which is the case of review V6: the same configurations with capacitance-only extraction read 2e-8 LSB and 3e-9 % (``signoff run`` of both, while the configurations were written). Under mismatch the array alone reads about what the whole macro reads (DNL 0.43 LSB and INL 0.44 LSB), so the units set the macro's mismatch figures. With every leg up the auxiliary array draws 122.9 uA at tt, 112.0 uA at slow_cold and 136.7 uA at fast_hot.

The planted fault ladder_strap_on_neighbour draws the node strap of binary leg 3 to n2, the series node beside it, and fails LVS in the ladder's configuration.

Extracted arrays against the schematic
--------------------------------------

Before the extracted arrays were adopted, the dc and tran benches were run at slow_cold, the slowest corner, on the extracted arrays and on the schematic, four runs at once with nothing else running (``signoff sim signoff/dac10.toml dc --corner slow_cold --samples 0 -j 1``, with ``--schematic`` for the schematic, and the same for tran):

.. list-table::
   :header-rows: 1

   * - Bench
     - Schematic, CPU s
     - Extracted arrays, CPU s
     - Figures
   * - dc
     - 766
     - 816
     - identical: INL 0.0409 LSB, DNL 0.0313 LSB, uncompensated INL 0.8057 LSB, iref_pp 2.325 %
   * - tran
     - 1,002
     - 1,042
     - identical: error 0.0349 LSB

At DC the extracted capacitance changes nothing, and in the transient bench the settled error of 100 codes is the same to the digit printed. The extracted arrays cost 4 to 7 % more. Both took longer here than in the CI run of 4fc7c41, eight runs at once (703 s and 779 s at slow_cold on the schematic), for a cause that was not found. The CI run of this landing gives the times under CI's load.

After the hold's fix and with the bias nodes added to the dc sweep's nodesets (see the design failure notes), the dc bench took 795 s at slow_cold, 663 s at tt and 367 and 368 s in mismatch samples 1 and 2 at tt, three or four runs at once, with the same figures and no point in gmin stepping.

Connected dc sweep (review cases V3, V4 and V9 to V11)
------------------------------------------------------

The dc bench sweeps the connected core (arrays, switches, shifters, hold, bias and buffer with its 10 kohm and 50 pF load) over every code, compensated and uncompensated at each corner and compensated in each mismatch sample. It runs in ranges of 64 codes, one ngspice process a range. Every point of a range starts from nodesets on every node of the buffer and of the hold, taken from an operating point at the range's centre, which the process of the range before solves from its own nodesets. The first range starts from a cold operating point at code 32. Every sweep converges each point to a reltol of 1e-6 and a vntol of 1e-9.

Three attempts were timed. Each shared the 8 cores with other runs, as the table says, and a run among eight at once takes about 1.5 times as long as one among four:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - CPU time
   * - One process a sweep, every point from nodesets on six buffer nodes of the buffer alone at full scale and on the hold's outputs hold_n and good
     - 58 Newton iterations a point at tt, but in the mismatch samples every point fell into gmin stepping (about 2,300 iterations a point in sample 1)
     - 0.2 s a code at tt (32 codes, four runs at once); no sample had finished its first 128 codes after 284 s, and the run was stopped
   * - Ranges of 128 codes, nodesets on every buffer and hold node of an operating point at each range's centre (``signoff sim signoff/dac10.toml dc --corner tt --samples 20``, and the dc bench of a whole sign-off run, eight runs at once)
     - the sweeps converged, but the operating point at the next centre, 128 codes from its nodesets, fell into gmin stepping in up to 7 of the 8 ranges of a run
     - 517 s at tt, 725 s at slow_cold and 535 s at fast_hot, and 264 to 338 s a sample
   * - Ranges of 64 codes, as the bench now runs
     - at most 3 points of a run in gmin stepping (5 of the 23 runs had any), and every operating point at the next centre converged without it
     - 634 s at tt, 703 s at slow_cold and 661 s at fast_hot, and 329 to 383 s a sample, in the CI run of 4fc7c41, eight runs at once

The plan's budget is 10 CPU minutes a corner and 3.5 a sample. Under CI's load the corners take 10.6 to 11.7 minutes and the samples 5.5 to 6.4, so both budgets are missed, and the dc bench used 151 of the CI run's 228 CPU minutes. A point costs about 37 Newton iterations and about 0.3 s among eight runs at once, against 0.2 s with four runs. Fewer nodesets gave the same iterations, KLU sent every operating point into gmin and source stepping, and device bypass was slower (one range of 32 codes at tt, each variant run four at once).

The connected sweep was compared at tt with the first circuit's split sweep, in which the arrays are swept first and the bias and buffer are then swept over the ladder voltages through a source (``signoff sim signoff/dac10.toml dc --corner tt --samples 0`` in a work tree of commit aa8a9b4, 265 s of CPU time). Against the connected sweep of the CI run at tt, the largest difference of the output is 2.17 uV compensated and 2.09 uV uncompensated (under 0.001 LSB), the two INL curves differ by at most 0.00089 LSB, and the reference currents agree within 0.33 pA. The split sweep reads an INL of 0.0393 LSB and the connected one 0.0388 LSB. Both read a DNL of 0.0322 LSB, an uncompensated INL of 0.8752 LSB and an iref_pp of 2.377 %.

Reset load (review case V2)
---------------------------

Reset now loads the auxiliary code of code 0, 57, so the reference lines carry the constant load of 110.7 uA from reset on. The reset test expects 57 on the auxiliary outputs in reset, in reset while powered down and after reset while powered down, and the logic bench still finds no code that differs from the nodal solution (``make logic-bench reset-bench``: 0 failures, 0 unknowns, smallest distance to a rounding tie 6.13e-4).

Reference-line charge (review case V1)
--------------------------------------

The charge bench runs the whole macro with its logic in the loop through full-scale steps, major carries and PD release at code 512, and integrates the current of each 50 ohm line over 0.5 us after each event against the line's settled level. Before the fix, the first circuit with the charge bench added to it (``signoff sim signoff/dac10.toml charge --corner CORNER --samples 0``, run by an earlier attempt at this work on the first circuit's cells). After the fix, the circuit with the hold and the slower gate drivers on the schematic arrays, in the CI run of a317d19.

.. list-table::
   :header-rows: 1

   * - Corner
     - Charge from VREFH, worst update (pC), before
     - after
     - Peak line current (mA), before
     - after
   * - tt
     - 13.85
     - 15.06
     - 17.93
     - 0.977
   * - slow_cold
     - 13.65
     - 14.64
     - 18.89
     - 0.872
   * - fast_hot
     - 14.02
     - 15.39
     - 16.21
     - 1.060

Before the fix the worst peak was always the step to a low code (1023 to 0, or 1008 to 16) and flowed into VREFL, where every leg that goes down dumps its charge. After it, the worst is the same step in VREFH, where the up PMOS gates turn off. The charge does not fall, because the gates still swing by VDDA. The project's stretch row of 1 mA is met at tt and slow_cold and missed at fast_hot, and it stands on the list of open items with its best figure.

The fix was tried first on the switched arrays alone (a deck of dac10_array with the code pins driven through 100 ohm and 1 ns edges, over 8 us, which the project does not keep), in 2 to 3 CPU minutes a run against 4.5 for the whole macro:

.. list-table::
   :header-rows: 1

   * - Final gate drivers
     - Worst peak at tt (mA)
     - at fast_hot (mA)
   * - as in the first circuit (l of 0.5 and 1 um, width with the leg)
     - 17.16
     -
   * - every driver 20 um long, width with the leg
     - 1.73
     - 1.64
   * - the same with the pull-ups of the up and down gates halved
     - 1.22
     - 1.31
   * - 0.42 um wide, length 537.6/units up to 20 um, down turn-on twice as long
     - 0.90
     - 0.98

The wide long drivers coupled the decode stage's fast edge through their gate area into the big gates, which kicked about 1 mA into VREFH a few nanoseconds after each clock edge. The narrow drivers, now in dac10_switch, removed that kick.

Supply ramps and the hold (review cases R7, V5 and V16)
-------------------------------------------------------

Without the hold, the first circuit's startup bench read a peak VREFH current of 2.792 mA at tt and 4.030 mA at fast_hot on the rising 10 us and 1 ms ramps, with the shared reference present (``signoff sim signoff/dac10.toml startup --corner tt,fast_hot --samples 0`` in a work tree of commit aa8a9b4). While VDDA is below about 1.6 V the up-switch PMOS cannot be turned off, and the down NMOS devices turn on as VDDA rises, so both conduct together.

The hold bench ramps VDDA up over 1 ms, down over 10 us, up over 10 us and down over 1 ms, each followed by 30 us at its final level, once with PD low and once with PD high, at code 512 with the clock held still. It prints the peak current of each line over each ramp and its rest. From the CI run of a317d19, on the schematic arrays:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst ramp peak, either line (mA)
     - Worst case
     - Analysis time of both runs (s)
   * - tt
     - 0.239
     - 10 us rise with PD low, VREFL
     - 34
   * - slow_cold
     - 0.426
     - 10 us rise with PD low, VREFL
     - 37
   * - fast_hot
     - 0.271
     - 10 us rise with PD low, VREFL
     - 28

The detector's thresholds below were read from the hold output that the same runs saved, with PD low:

.. list-table::
   :header-rows: 1

   * - Corner
     - Release on a 1 ms rise (V)
     - Assertion on a 1 ms fall (V)
     - Release on a 10 us rise (V)
     - Assertion on a 10 us fall (V)
   * - tt
     - 3.48
     - 3.30
     - 3.73
     - 2.62
   * - slow_cold
     - 4.11
     - 3.95
     - 4.36
     - 3.04
   * - fast_hot
     - 2.79
     - 2.58
     - 2.94
     - 2.10

The hold releases at least 0.39 V below the 4.5 V floor of VDDA on a slow rise at slow_cold, and 0.14 V below it on a 10 us rise, where the detector's nanoampere nodes lag the ramp. At fast_hot a 10 us fall asserts it at 2.10 V, under the 2.2 V that the plan asked for, and the falling ramps there still draw at most 0.140 mA, against a constant load of 123 uA. The hold still asserts once more after its first release, for 34 ns on the 10 us rise at tt and for 192 ns on the 1 ms rise at fast_hot, before it releases for good. The peaks above include those toggles, and every leg releases through its own slow turn-on driver, so the figure stays far from the 1 mA row.

The hold alone draws 157 nA at fast_hot, read as the mean VDDA current of a transient from 40 to 60 us after a 10 us rise, in a deck of the cell alone that the project does not keep.

With the arrays extracted, the crossings run showed the hold releasing twice or more on rising ramps, and 1.243 mA at sf (see the design failure note on the second release of the hold). After the fix, ``signoff sim signoff/dac10.toml hold --samples 0`` and ``signoff sim signoff/crossings/dac10_crossings.toml hold`` gave, on the extracted arrays:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst ramp peak, either line (mA)
     - Release on a 1 ms rise (V)
     - Assertion on a 1 ms fall (V)
     - Release on a 10 us rise (V)
     - Assertion on a 10 us fall (V)
   * - tt
     - 0.351
     - 3.48
     - 3.35
     - 3.74
     - 3.26
   * - slow_cold
     - 0.513
     - 4.11
     - 4.00
     - 4.34
     - 3.92
   * - fast_hot
     - 0.176
     - 2.79
     - 2.64
     - 2.88
     - 2.68
   * - ss_hot
     - 0.138
     - 3.13
     - 2.98
     - 3.27
     - 2.92
   * - ff_low_supply
     - 0.245
     - 2.79
     - 2.63
     - 2.89
     - 2.70
   * - sf
     - 0.224
     - 3.66
     - 3.53
     - 3.77
     - 3.44
   * - fs
     - 0.494
     - 3.31
     - 3.18
     - 3.57
     - 3.16
   * - shifter_stress
     - 0.652
     - 4.12
     - 4.01
     - 4.42
     - 3.92
   * - ss_cold_low_passives
     - 0.412
     - 4.17
     - 4.05
     - 4.39
     - 3.97
   * - ff_hot_high_passives
     - 0.272
     - 2.71
     - 2.57
     - 2.82
     - 2.65

The thresholds are read with PD low from the hold output that the runs saved. Above 1.5 V of VDDA every rise now releases the hold once and every fall asserts it once, except the 10 us fall at shifter_stress, where the hold releases again at 3.91 V, 25 ns after asserting, and asserts for good 115 ns later at 3.84 V. The latest release is 4.42 V on a 10 us rise at shifter_stress, under the 4.5 V floor, and a 10 us fall at fast_hot asserts at 2.68 V, above the 2.2 V that the plan asks for.

Bias start-up (review cases R4 and V16)
---------------------------------------

The startup bench releases PD at 10 us after a 1 us rise of VDDA, and ramps VDDA up over 10 us and over 1 ms with PD low. In the CI run of a317d19, on the schematic arrays, the bias reached and stayed within 5% of its final value 0.176 us after PD release at tt, 0.215 us at slow_cold and 0.168 us at fast_hot (final values 9.86, 8.78 and 11.48 uA), and it was already in band when VDDA rose through 4.5 V on every ramp. With the extracted arrays and the hold's fix, the CI run of this landing reads 0.167, 0.215 and 0.172 us, again in band on every ramp. The bench takes 16 to 23 s of analysis a corner. The planted fault startup_disabled leaves the bias at 0 uA at every corner, so the bench prints no figure.

Code 0 (review case V8)
-----------------------

The dc bench prints the output at code 0. In the CI run of a317d19, on the schematic arrays, it read 5.61 mV at tt, 5.12 mV at slow_cold and 6.27 mV at fast_hot. That is the VREFL pin, which the constant load of 99 to 123 uA lifts through the 50 ohm line, followed by the buffer. At code 0 the driver sources the output sink's current of about 190 uA, far above the 5 uA below which the clamp acts, so the clamp is off.

Ladder-only rails (review case R1)
----------------------------------

The dc bench of the first circuit was run with the ladder-only rails of dac10_array at three lengths of metal 3, 4 um wide, set through ``DAC10_RAIL_UM``::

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

Each fault patch was applied to a copy of the first circuit, which was then built and run with::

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

With the start-up disabled, settle, tran and noise still pass, because each of them begins from a DC operating point, and ngspice finds the running state of the beta multiplier there. The fault is caught where the bias must start by itself: on PD release and on the supply ramps (startup), and after power-down (wake). With the PD shifter stuck high every bench that needs the macro alive prints no figure. In CI the fault pd_shifter_stuck now reruns the loop bench, which costs about 15 s of analysis a corner against about 200 s for the wake bench, and in the CI run of a317d19 its loop bench printed no phase margin at any corner.

Buffer loop and step directions (review case R2)
------------------------------------------------

From the first circuit (``signoff sim signoff/dac10.toml loop --corner tt --samples 0``):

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

The buffer has not changed since, and the loop bench's arrays set only its input level. In the CI run of a317d19, on the schematic arrays, the present circuit settled to 0.5 LSB in 0.632 us from code 16 to 1008 and 0.844 us back at tt, 0.637 and 0.556 us at slow_cold, and 0.763 and 0.751 us at fast_hot. The full-scale steps took 0.648 and 0.991 us at tt, 0.653 and 0.549 us at slow_cold, and 0.780 and 0.950 us at fast_hot. In the first circuit the steps at tt took 0.600 and 0.784 us, and 0.614 and 0.932 us, so the slower gate drivers cost about 0.06 us.

DNL at the major carries (review case R6)
-----------------------------------------

From the dc bench at tt in the CI run of a317d19, on the schematic arrays with matched resistors: +0.0134 LSB into code 128, +0.0081 LSB into code 256 and -0.0005 LSB into code 512.

CPU time of the benches (review case R8)
----------------------------------------

In the CI run of 4fc7c41 each transient bench ran in one ngspice thread among eight runs at once. Analysis time a corner (tt, slow_cold, fast_hot): tran 682, 779 and 625 s, settle 133, 136 and 107 s, wake 153, 158 and 138 s, charge 170, 184 and 146 s, hold 34, 37 and 28 s, startup 19, 23 and 18 s, loop 11, 10 and 10 s, noise 15, 12 and 10 s, and supply 46 s at tt and 34 s at fast_hot. The tran bench holds 100 codes 2.5 us each with a 10 ns step and a 10 ns maximum step. In the first circuit's CI run it took 214 to 234 s a corner. The slower gate edges and the hold brought it to 625 to 779 s, over the 9 minutes that the plan allows at every corner. The charge bench misses its budget of 3 CPU minutes by 4 s at slow_cold, and the hold bench takes under a minute against its 3. The operating points of the tran, settle, wake, charge, loop and supply benches at some corners converged only through ngspice's transient fallback, which signoff notes.

Noise against a hand estimate
-----------------------------

The kit can give a fully-on nfet_g5v0d10v5 negative thermal noise, and the down switches sit in the ladder's signal path, so the noise bench was checked by hand at tt. The ladder is a 10 kohm source, which gives 12.9 nV/rtHz at 27 C. The buffer's own input noise at 10 kHz is 39.5 nV/rtHz, from the development bench of the buffer, which the project does not keep. Together they give 41.5 nV/rtHz, and the noise bench reads 41.57 nV/rtHz in the CI run of a317d19, on the schematic arrays.

Crossings
---------

Each block's shortest bench (dc, loop, startup, hold, settle, wake and noise) was run once at the crossings that CI does not run, with ``make crossings`` (the configuration in ``signoff/crossings``), on the present circuit at commit 4417218: the arrays extracted, every other block on its schematic. The 49 runs took 20 minutes of wall time and 145 CPU minutes, eight at once. Every crossing corner holds the low VCCD of 1.62 V except sf, fs (1.8 V) and ff_hot_high_passives (1.95 V).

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
     - ss_cold_low_passives
     - ff_hot_high_passives
   * - inl (LSB)
     - 0.4
     - 0.055
     - ss_hot
     - 0.037 to 0.055
     - 0.041
     - 0.051
   * - iref_pp (%)
     - 12
     - 2.62
     - ff_low_supply
     - 2.23 to 2.62
     - 2.51
     - 2.31
   * - settling (us)
     - 2
     - 1.15
     - ff_hot_high_passives
     - 0.73 to 1.15
     - 0.73
     - 1.15
   * - settling_full_scale (us)
     - 2
     - 1.27
     - ff_hot_high_passives
     - 0.81 to 1.27
     - 0.81
     - 1.27
   * - wake (us)
     - 5
     - 1.73
     - ss_hot
     - 1.16 to 1.73
     - 1.16
     - 1.71
   * - wake_low_code (us)
     - 5
     - 2.56
     - ss_hot
     - 1.50 to 2.56
     - 1.50
     - 1.94
   * - stability (deg)
     - at least 50
     - 53.5
     - ss_cold_low_passives
     - 53.5 to 64.3
     - 53.5
     - 63.7
   * - startup (us)
     - 2
     - 0.27
     - ss_hot
     - 0.15 to 0.27
     - 0.15
     - 0.20
   * - ramp_current (mA)
     - 1
     - 0.652
     - shifter_stress
     - 0.138 to 0.652
     - 0.412
     - 0.272
   * - noise (nV/rtHz)
     - 60
     - 48.7
     - ss_hot
     - 35.7 to 48.7
     - 35.7
     - 47.7

Every crossing meets every row. The thinnest is the phase margin with low passives at ss and -40 C (53.5 degrees at code 512), where the bias current is highest and the unity-gain frequency rises to 6.0 MHz. This is the case of review S2. The two crossings that set the passives against the transistors are the last two columns. The hold's thresholds at every crossing are in the section on the supply ramps.

An earlier run of the same target on the extracted arrays, before the hold's fix, gave the same figures in the loop, startup, settle, wake and noise benches to within 0.003 us, but the hold bench at sf read 1.243 mA (see the design failure note on the second release of the hold), and the dc bench at ss_hot and ff_low_supply fell into gmin stepping at most points and was stopped, which the bias nodesets now prevent.
