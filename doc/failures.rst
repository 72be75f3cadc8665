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

In power-down the driver's gate sits at VDDA. After release at code 0 or 16 the input error is only millivolts, so the gate would move at about 0.1 V/us and OUT could stay 2 LSB off for about 10 us. A full-scale fall has the same fault during its slew. A clamp now compares a 1/5 copy of the driver with about 1 uA and pulls the driver's gate down whenever the driver carries less than about 5 uA. It is off in normal operation. Code 0 now settles at 1.3 to 2.7 mV instead of 0 V, because the clamp keeps about 5 uA in the driver.

Small switch legs
-----------------

At units=1 the switch devices are single narrow fingers in another model bin, so the bit-0 switch is about 5% above 64 times the bit-6 value, and its up and down resistances differ by up to 548 ohm at slow_cold. Against the 80 kohm leg this is below 0.01 LSB, so it was kept.

Bench failures
--------------

The first wake deck ran its three codes as three transients with ``reset`` between them. d_cosim with Icarus runs only the first transient of an ngspice process, and the later ones gave a parked output. The wake stimulus now visits the three codes in one transient.

In an ngspice control block, ``<`` inside a ``let`` is read as an input redirection, so the loop bench's liveness test was lost and no figure was printed. The decks now compare with ``lt``.

The first dc deck swept the whole analog core over all codes. Every point needed ngspice's gmin stepping (about 1 s a point), which would take over half an hour a corner. The buffer input draws no current at DC, so the sweep is now split there: the arrays with their level shifters are swept over all codes, then the bias and buffer over the ladder voltages that the first sweep gives. The second sweep still needs gmin stepping at every point (see the recorded CPU times).

The first post scripts exited with an error when the circuit was dead, which signoff counts as a bench that could not run rather than a failed row, so the planted faults were not caught. A dead circuit now leaves its figure out and the script exits normally, and only an unreadable input is an error.
