Design failures
===============

Each note gives what failed in a first cut, its cause, and the fix that is now in the cells. The block runs named here were made with the block's own development benches at the corner given, before the cells were put into the macro.

Bias current spread over corners
--------------------------------

A plain beta multiplier with a poly resistor gave 0.69 of its typical current at slow_cold and 1.46 at fast_hot in weak inversion (0.57 and 1.80 in strong inversion). The high corner alone breaks the start-up row's rule that the final bias current lies within 30% of its design value. The cause is the resistor, which moves by 14% with the resistor corner and falls with temperature, while the PTAT term rises. The fix adds a leg of eight 40 kohm units from the cascoded drain of the ratio branch, whose current falls with temperature. The bias now stays between -12% and +15% of 10 uA at the three corners. Note that the buffer's gm is then no longer held constant over corners.

Impact ionization in the thick-oxide NMOS
-----------------------------------------

The g5v0d10v5 NMOS draws about 5%/V more drain current above 3 V of drain-source voltage. In the bias this moved the output current by 6%/V of VDDA, which failed the 5% start-up window at fast_hot. In the buffer's folded cascode, one cascode carrying 3.5 V cut the first stage's output resistance to about 5 Mohm, and the loop gain at code 16 fell to 52 dB. The fix is an NMOS cascode under every drain that sees a large voltage: the bias copies are cascoded, and the buffer has two cascodes in series on each side of the fold.

Miller compensation at code 16
------------------------------

With the Miller capacitor from OUT to the driver gate, the unity-gain frequency at code 16 could not reach 2 MHz while keeping 60 degrees at mid-code, because the output stage's gain is near one at 39 mV. The capacitor now returns to the cascode source of the fold (indirect compensation), which gives 2.5 MHz at code 16 and 4.4 MHz at mid-code at tt.

Falling slew at slow_cold
-------------------------

With a fixed output sink the falling slew at slow_cold was 3.2 V/us against the 4 V/us budget. A copy of the first-stage mirror current now feeds the sink reference, so the sink grows during a falling slew. The fall at slow_cold is now 4.5 V/us.

Wake-up at low codes
--------------------

In power-down the driver's gate sits at VDDA. After release at code 0 or 16 the input error is only millivolts, so the gate would move at about 0.1 V/us and OUT could stay 2 LSB off for about 10 us. A full-scale fall has the same fault during its slew. A clamp now compares a 1/5 copy of the driver with about 1 uA and pulls the driver's gate down whenever the driver carries less than about 5 uA. It is off in normal operation, code 0 included: there the ladder output sits at the VREFL pin, which the constant load of 110.7 uA lifts through the 50 ohm line, so OUT reads 5.6 mV at tt and 6.3 mV at fast_hot, and the driver sources the output sink's current, far above the clamp's 5 uA (see the recorded run on code 0).

Small switch legs
-----------------

At units=1 the switch devices are single narrow fingers in another model bin, so the bit-0 switch is about 5% above 64 times the bit-6 value, and its up and down resistances differ by up to 548 ohm at slow_cold. Against the 80 kohm leg this is below 0.01 LSB, so it was kept.

Reference-line kicks on every update
------------------------------------

Every update moves charge through the shared lines, even though their static load is constant. The up PMOS gates swing by VDDA while their sources sit on VREFH, and each switched leg node swings by 2.5 V. With gate drivers that moved the big gates in one or two nanoseconds, the charge bench read peaks of 16.2 to 18.9 mA over the three corners away from the settled line current (up to 18.9 mA into VREFL on a step from 1023 to 0). The fix sizes every final gate driver narrow and long, with its length falling as the leg grows, so that the gates of the big legs move over tens of nanoseconds and the down turn-on, which dumps the leg charge into VREFL, is twice as slow again. The charge per update does not change (about 14 pC for a full-scale rise), but the worst peak falls to 0.87 to 1.06 mA.

A first try kept the drivers' widths and only lengthened them to 20 um. Their large gate area then coupled the fast edge of the decode stage into the big gates, and the thermometer legs kicked about 1 mA into VREFH a few nanoseconds after each clock edge. Narrow drivers removed that kick.

The project's stretch row on the peak line current (1 mA) is still missed at fast_hot, by 0.048 mA on the step from 1023 to 0 in VREFH (CI run of commit 60cdd46, with the extracted arrays). Two more attempts lengthened every driver again, at fast_hot with the charge and settle benches on copies of the project (``signoff sim signoff/dac10.toml charge settle --corner fast_hot``, commit 1d1ce6d). With 1.25 times the present lengths (672/units and 1344/units um) the worst peak rose to 1.162 mA, and with 1.5 times (806.4/units and 1612.8/units um) to 1.261 mA, both on the same step, while full-scale settling stayed at 0.97 and 0.98 us. The peak grows with slower edges, so the edge rate is not what sets it any more, and its cause was not traced further. The present lengths stay, and the row stays open with its best figure. A lower peak needs a different switch sequence, for example a staggered release of the thermometer legs, which is not built.

Supply ramps
------------

While VDDA ramped with the reference present, the up and down sides of every leg conducted together and drew 2.79 mA (tt) and 4.03 mA (fast_hot) from VREFH. dac10_hold now holds both sides of every leg off until VDDA is good. Three faults were met while it was built:

- A detector whose nodes had to slew with VDDA could not follow a falling VDDA at its nanoampere currents, so it asserted too late. The comparator now compares VDDA with a stack that does not move with VDDA.
- With the down gate's pull-down shared with the up gate's, the discharging up gate lifted the down gate at release, and 1.3 mA flowed from VREFH to VREFL. The down gate now has a pull-down path of its own.
- Ending the soft-switching window at once put a 0.79 mA spike into the lines at slow_cold. The window now ends over about 1 us.

The first hold also drove a soft-switching window: a timer, a bias line and eight weak-path devices in every switch that moved the gates over microseconds after a release. Its nanoampere nodes made every operating point of the macro fail gmin and source stepping and fall back to ngspice's transient operating point (52 s of analysis for one point of the loop bench at tt, against 11 s without the window), and raised the dc bench's Newton iterations from 30 to 42 a point. Since the switches' own long drivers already slow every gate edge to tens of nanoseconds, the window was removed: the hold now only holds both sides of every leg off, and each switch releases through its own drivers. Without the window the startup bench read a worst ramp peak of 0.70 mA at slow_cold (0.44 mA with it) and 0.24 mA at fast_hot, within the 1 mA row.

The hold's assertion was then delayed by about 0.1 us again, with a pull-down of 0.42 by 20 um on hold_n and a 70 fF gate capacitor, so that a shorter dip of VDDA would park no leg. That nanoampere pull-down brought the transient fallback back: in the CI run of commit 87f3119, the operating points of the settle, tran, wake and charge benches at slow_cold and of the loop bench at tt and slow_cold failed gmin and source stepping (72 s of analysis for the settle bench's point at slow_cold, against 14 s with a minimum inverter), and every point of the dc bench's array sweep at fast_hot fell into gmin stepping (223 Newton iterations a point against 43), so that corner took 3257 s of CPU time against 731 s at tt. No bench or row asks for the filter, so the hold drives hold_n with a minimum inverter again and asserts at once.

Hold chatter on slow ramps
--------------------------

The first hold bench ran every ramp in one transient and read 1.145 mA in VREFL at slow_cold, on the 1 ms rise with PD low, against the 1 mA row. At the release threshold (4.11 V) the hold toggled about 60 times within 2 us, and every toggle parked and released all legs. The detector's output good crosses the threshold of the first inverter at nanoamperes, so that inverter sat in its linear region, and the falling edge of hold coupled back through the next stage into good_n and asserted the hold again. The hysteresis that the detector feeds back through its own nanoampere branches is far too slow to stop that. The first inverter is now a Schmitt trigger, and the hold bench reads 0.43 mA at slow_cold with one clean release. The same chatter had made the startup bench's 1 ms ramp at slow_cold take 53,700 time points and 15.6 minutes of wall time in a sign-off run, of 935 s of analysis for the whole deck.

Second release of the hold
--------------------------

With the arrays extracted, the hold bench at the sf crossing read 1.243 mA into VREFL on the 10 us rise with PD low, in a run of ``make crossings``. The hold released at 3.93 V, asserted again 33 ns later and released for good at 3.95 V, and the brief assertion pulled the down gates of every leg at once. The same run showed up to five releases on the 1 ms rise at ff, 105 C and 5.5 V with high passives. The cause is the hysteresis switches XMTS and XMGS. Their gate edges on release kicked boost above VDDA and sinkh below VSSA, nodes of a few femtofarads, which for about 30 ns raised the stack current and the extra pull-down on good, the opposite of the hysteresis that they switch, and good fell back under the Schmitt trigger's threshold while good_n still sat between the rails. Three attempts were made, each judged by the hold bench at the three corners and the seven crossings on the extracted arrays (``signoff sim signoff/dac10.toml hold --samples 0`` and ``signoff sim signoff/crossings/dac10_crossings.toml hold``):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Weak devices (w 0.42, l 4) that latch good_n from hold_n on both sides
     - one clean release at sf, but the latch delayed assertion on falling ramps: 1.169 mA at tt and 3.75 mA at sf
   * - The release side of that latch alone, at l 20
     - 1.328 mA at slow_cold (1 ms rise) and 1.187 mA at ss, -40 C, low passives (1 ms fall)
   * - Minimum switches and a MOS capacitor on boost and on sinkh, 250 fF and then 500 fF
     - with 500 fF every ramp at the three corners and the seven crossings releases and asserts once, except one extra release on the 10 us fall at ss, -40 C, 5.5 V; worst peak 0.652 mA

The cell keeps the third. The capacitors also make the hold assert earlier on a fast fall (2.68 V at fast_hot on the 10 us fall, against 2.10 V before).

Shifters without VCCD
---------------------

A microcontroller can switch its 1.8 V domain off while VDDA stays up. With VCCD at 0 V both inputs of every level shifter's latch were low, so its state came from leakage and gmin, and dac10_hold, which sensed VDDA alone, released every switch. A probe with VDDA rising in 10 us, VCCD at 0 V and the reference present read PD5 at 1.65 V, a shifter output at 1.21 V and 11.6 mA from VDDA at slow_cold, and found the macro fully on at fast_hot. PD could not be asserted. The hold now senses VCCD too, and while VCCD is below its good level (released at 1.27 to 1.36 V over the corners) it cuts both pull-downs of every shifter and presets its latch, so PD5 is high and every leg is parked at VREFL. The pull-downs are cut as well as the latch preset, because a pull-down left on would fight the preset while VCCD sits near 1 V and pull both latch nodes low (review case X5). The sequence bench runs the probe's case at every corner and now reads PD5 at VDDA and every shifter output at a rail (0 % of VDDA away from it), with 0.12, 0.07 and 0.42 uA drawn from VDDA and VREFH at tt, slow_cold and fast_hot (``signoff sim signoff/dac10.toml sequence --samples 0``, the circuit of commit 6f73cb9 with the buffer and bias extracted).

Transient operating points
--------------------------

In the CI run of commit a6445d7 the operating points of the tran, settle, wake and charge benches at slow_cold, and of the loop bench at tt and slow_cold, failed gmin and source stepping and came from ngspice's transient fallback. The buffer alone converges only by gmin stepping from a cold start, and the arrays with their shifters and the hold converge directly, but together the stepping fails at slow_cold. Short operating-point decks of the macro showed the cause in the buffer's cascoded PMOS mirror. With the mirror node and the driver's gate started near their levels, the buffer alone at slow_cold converges directly in 20 Newton iterations against 275 with gmin stepping, and the decks of the macro converge directly at all three corners (about 5 s against 60 s for the settle deck's point at slow_cold). Nodesets on those two nodes at VDDA minus 1.35 V and 0.85 V now start the tran, settle, wake, charge, loop and noise decks and the first operating point of the dc sweep, which had the same fallback at slow_cold. Values taken from one corner alone (VDDA minus 1.39 V and 0.90 V, the tt levels) sent the slow_cold point back to the fallback, so the offsets were chosen where all three corners converge. The loop bench's phase margins moved by 0.02 degree at tt and slow_cold, where the fallback had given the old points.

The hold's reworked VDDA threshold (the note on the hold under mismatch), which came after these runs, brought the fallback back. In the CI run of commit e6e3f1b signoff noted operating points from the transient fallback in the noise, loop, tran, settle, wake, charge and supply benches (noise and loop at every corner, tran, settle, wake and charge at slow_cold, charge and supply also at tt). A noise deck of that run at tt with nodesets on the hold's reference, detector and output nodes and on both VCCD-good lines still fell back after 6,603 iterations. The cause is not traced, and the item stands in the list of open items.

The hold under mismatch
-----------------------

Under 20 mismatch samples at slow_cold the hold drew up to 1.18 mA on a 1 ms fall in one sample, released as late as 4.49 V on a 10 us rise, and in three samples released on the 1 ms rise near 3.42 V but asserted on the fall near 3.9 V (review case W6). The inverted hysteresis came from the reference. Its start-up kick disarms at about 1 V of VDDA, before the reference has the supply to run, and in some samples the reference then stays starved at picoamperes for hundreds of microseconds. With it starved, the stack's drops and the pull-downs on good shrink, so the hold releases early on the slow rise, while on the fall the reference runs and the hold asserts at its true level. A detector now compares the degenerated half of the reference with its plain half, with a factor of 2 of margin either way, re-arms the kick and holds good low while the reference is starved. Three attempts were judged by the hold bench under 20 samples at slow_cold (``signoff sim signoff/dac10.toml hold --corner slow_cold --samples 20 -j 4``, each with that attempt's cell and the buffer and bias extracted):

#. The threshold stack made of long units near their zero-temperature-coefficient point (four PMOS and six NMOS of l=20 um), with one pull-down unit on good and without the hysteresis pull-down. The release spread from 3.55 to 4.13 V, but four samples drew up to 2.29 mA on the 10 us fall, because one pull-down unit asserts the hold too slowly.
#. Every reference unit 4 um long, three pull-down units on good again, and the kick's pull-down lengthened to 20 um. The release spread from 3.69 to 4.09 V, and one sample drew 1.20 mA on the 1 ms fall with PD high, from a glitch of the hold driver near 1 V of VDDA, below the PMOS threshold at slow_cold.
#. The second attempt with the hysteresis pull-down XMGHa, its switch XMGS and its capacitor XMGC restored. A falling VDDA drags sinkh below VSSA through XMGC, which turns XMGHa on and asserts the hold early on a fast fall. Every sample meets both rows: a worst line current of 0.708 mA and a latest release of 4.118 V on the 1 ms rise.

The cell keeps the third. Its nominal release on the 1 ms rise is 3.65, 3.85 and 3.45 V at tt, slow_cold and fast_hot, against 3.48, 4.11 and 2.79 V before, and it asserts on the 1 ms fall at 3.39, 3.64 and 3.12 V. A hold bench with the PD-low ramps alone was tried for the mismatch rows to save time, and was dropped, because it would have missed the second attempt's failure on a ramp with PD high.

CPU time of the VCCD detector
-----------------------------

The first clean-clone CI run with the VCCD detector and the drawn buffer and bias (commit 5302da3) was stopped after 57 minutes of ``signoff run`` on the macro, with the tran runs only just started, far past the 60-minute CI budget. Its dc bench took 1,604, 1,887 and 1,338 s of CPU time at tt, slow_cold and fast_hot and 769 to 1,009 s a mismatch sample, against 774, 863 and 738 s and 334 to 423 s in the CI run of commit a6445d7. The drawn buffer explains about a fifth of that, since Magic's netlist holds each of its 148 fingers as a device. One range of 64 codes at tt, swept alone with each variant of the hold, showed where the rest came from: 2,290 Newton iterations with the hold that senses VDDA alone, 3,633 with the VCCD detector added, and 2,290 again with the detector present but the shifters' VCCD-good lines tied to the rails. The detector itself costs nothing, but the two lines that it drives into the 21 shifters start every cold solve far from their levels. The dc sweep now starts both lines from the operating point at the range's centre, as it does the buffer, the bias and the hold, which gave 2,761 iterations, and the build merges the buffer's fingers into one device each (42 devices). Stronger drivers on the two lines gave the same count as the nodesets, so the drivers keep their slow rise.

Bench failures
--------------

The first wake deck ran its three codes as three transients with ``reset`` between them. d_cosim with Icarus runs only the first transient of an ngspice process, and the later ones gave a parked output. The wake stimulus now visits the three codes in one transient.

In an ngspice control block, ``<`` inside a ``let`` is read as an input redirection, so the loop bench's liveness test was lost and no figure was printed. The decks now compare with ``lt``.

The first dc deck swept the whole analog core over all codes. Every point needed ngspice's gmin stepping (about 1 s a point), which would take over half an hour a corner. The sweep was then split at the buffer input, the arrays with their level shifters first and the bias and buffer over the ladder voltages next. That split put an ideal source between two analog blocks, and the dc bench now sweeps the connected core again (see the note on the connected sweep below).

The first post scripts exited with an error when the circuit was dead, which signoff counts as a bench that could not run rather than a failed row, so the planted faults were not caught. A dead circuit now leaves its figure out and the script exits normally, and only an unreadable input is an error.

A connected dc sweep at ngspice's default reltol of 1e-3 read 0.89 LSB of INL at tt, against 0.039 LSB from the split sweep, because each point of a cold solve may stop up to reltol times its voltage short of its solution, about 1 LSB at full scale. The connected sweep converges each point to 1e-6.

The startup bench's PD-release run first began at full VDDA, whose operating point with the hold in place took 7.5 minutes. The run now ramps VDDA from 0 V in 1 us and releases PD at 10 us.

The auxiliary array's bench first wrote its six leg currents, a vector built with ``let`` after ``op``, with ``wrdata``. That wrote one row against the operating point's scale, and the post script refused it. The deck now gives the vector a scale of its own with ``setscale`` first.

Connected dc sweep
------------------

Under the sign-off setup every point of a .dc sweep is a cold solve, and the buffer's cold solve needs gmin stepping. The buffer alone, swept over its input, needed gmin stepping at every point even open-loop, and with its clamp, its adaptive sink, its power-down devices or its Miller capacitor removed. With the bias references and the input pair alone it converged in 9 Newton iterations a point, with the folded cascode added in 19, and with the cascoded PMOS mirror added it needed gmin stepping again. A longer Newton limit (itl1 of 300 and 1000), the old fixed-step gmin stepping and source stepping did not converge it either, so the circuit was left as it is and the bench starts every point from nodesets.

The first connected bench set nodesets on six buffer nodes from an operating point of the buffer alone at full scale, and on the hold's outputs hold_n and good. At tt that gave about 58 Newton iterations and 0.2 s a code. In the mismatch samples it did not hold: in a sign-off run none of five samples had finished its first range of 128 codes after 284 s, because every point fell into gmin stepping (about 2,300 Newton iterations a point in sample 1). Sample 9 also needed the hold's inner nodes set, because its nanoampere reference does not converge from the junction guess. Raising gmin to 1e-10 S, which had cured the hold in the arrays-only sweep of the split bench, sent every point of the connected core at tt into gmin stepping (70,363 iterations for 32 codes, against 1,856). Nodesets on every buffer and hold node of an operating point at code 512 converged codes 0 to 7 and 384 to 391 in all eight samples tried, but not codes 1016 to 1023, where the input pair's tail sits about 0.9 V higher.

The bench then swept in ranges of 128 codes, every point of a range started from nodesets on every buffer and hold node of an operating point at the range's centre, which the run of the range before computed from its own nodesets. In the 20 mismatch samples of a sign-off run at tt the sweeps converged at about 37 Newton iterations a point, but the operating point at the next centre, 128 codes from its nodesets, fell into gmin stepping in up to 4 ranges of a sample. A split run of one such range at slow_cold in 16 sweeps of 16 codes had no point in gmin stepping. The ranges are now 64 codes wide, and in the CI run of a317d19 no such operating point and at most 3 points of a run needed gmin stepping. More nodesets cost time at every iteration of the initial phase, KLU sent the operating points into gmin and source stepping, and device bypass was slower.

At the crossings ss, 105 C, 4.5 V and ff, 105 C, 4.5 V every point of a range fell into gmin stepping, the code at the range's centre too, and the two sweeps were stopped after three ranges. Nodesets on the bias's eight nodes, from the same operating point, removed the gmin stepping there (a probe of eight codes at ss, 105 C, 4.5 V: 3.3 s against 29 s), so the bench now sets the buffer, bias and hold nodes.

Operating point of the routed logic
-----------------------------------

The supply bench's first deck with the routed logic at transistor level held two nodes of every register in its operating point, the slave storage node and the input of the output stage. At fast_hot the operating point fell into dynamic gmin stepping, which failed, and true gmin stepping was still running after 15 CPU minutes, when the run was stopped. Why the solver failed with both nodes held was not traced. The output stage's input follows the storage node through a gate, so holding it adds nothing, and the fix holds the storage node alone, which the slave latch keeps while CLK is low. The operating point then took about a minute with KLU and 2.3 minutes without (recorded runs, Supply with the routed logic).
