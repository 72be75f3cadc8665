# dac10

dac10 is a 10-bit voltage-mode R-2R DAC hard macro for SKY130. It shares a 2.5 V reference and its analog ground with an ADC through 50 ohm lines on each side. A voltage-mode ladder draws a reference current that depends on the code, and shared wiring turns that current into code-dependent drops and so into INL. Instead of reference and ground buffers, dac10 uses reference-current compensation. A 6-bit auxiliary resistor DAC, built from the ladder's unit resistor and binary-weighted in conductance, draws the complement of the ladder current, so both lines carry a constant load. The auxiliary code comes from a SystemVerilog block that sums the closed-form ladder current of the 3-bit thermometer plus 7-bit binary segmentation, and it is registered with the main code on the 20 MHz update clock. A two-stage Miller buffer with a PMOS input pair drives the output, and a beta-multiplier bias with start-up feeds it. A supply-good detector holds every leg switch off while VDDA ramps, so the shared reference is not shorted through the legs, and holds the macro in power-down while VCCD is absent. The circuit is hand-written SPICE on g5v0d10v5 devices and 40 kohm res_high_po units.

```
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
```

## Results

The table below is of the previous landing. The CI run of this landing (commit e6e3f1b, with the buffer, the bias and the VCCD detector) ended SIGNOFF PASS on every configuration, and the datasheet's table gives its figures. Every figure below comes from the `.ci/run` of commit a6445d7 on a fresh clone, which ran `signoff run` whole on each configuration and ended SIGNOFF PASS on dac10 and on both arrays. In the rows of the macro both resistor arrays are simulated as extracted from their layouts with their wiring capacitance, and every other block is its schematic netlist with estimated wire loads (source "extracted arrays"). The rows of each array alone simulate it extracted with its wire resistance too (source "array, RC"). The corners are tt (5.0 V, 27 C), slow_cold (ss, 4.5 V, -40 C, high passives, VCCD 1.62 V) and fast_hot (ff, 5.5 V, 105 C, low passives, VCCD 1.95 V). Mismatch rows take 20 fixed-seed samples at tt. The datasheet, `doc/datasheet.rst`, gives every row with its plots.

| row | bench | source | limit | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- |
| INL, compensated (LSB) | dc | extracted arrays | 0.4 | 0.039 | 0.041 | 0.050 |
| reference current peak-to-peak (% of uncompensated span) | dc | extracted arrays | 12 | 2.38 | 2.33 | 2.49 |
| DNL under mismatch, worst of 20 samples (LSB) | dc | extracted arrays | 0.75 | 0.43 | | |
| INL under mismatch, worst of 20 samples (LSB, stretch) | dc | extracted arrays | 1 | 0.44 | | |
| output noise at 10 kHz, code 512 (nV/rtHz) | noise | extracted arrays | 60 | 41.6 | 37.0 | 46.0 |
| settling 16 to 1008 and back (us) | settle | extracted arrays | 2 | 0.84 | 0.64 | 0.76 |
| settling 0 to 1023 and back (us, own row) | settle | extracted arrays | 2 | 0.99 | 0.65 | 0.95 |
| wake at code 1008 (us) | wake | extracted arrays | 5 | 1.37 | 1.49 | 1.37 |
| wake at codes 0 and 16 (us, own row) | wake | extracted arrays | 5 | 1.91 | 1.84 | 1.96 |
| whole macro, 100 codes, logic in the loop (LSB) | tran | extracted arrays | 1 | 0.035 | 0.035 | 0.046 |
| buffer phase margin, worst of codes 16, 512, 1008 (deg) | loop | extracted arrays | at least 50 | 60.2 | 60.8 | 54.8 |
| bias start-up (us) | startup | extracted arrays | 2 | 0.17 | 0.22 | 0.17 |
| peak line current on VDDA ramps (mA, own row) | hold | extracted arrays | 1 | 0.35 | 0.51 | 0.18 |
| peak line current on updates (mA, own stretch row) | charge | extracted arrays | 1 | 0.97 | 0.86 | 1.05 |
| ladder array INL, matched units (LSB, own row) | ladder_network | array, RC | 0.1 | 0.010 | 0.009 | 0.011 |
| ladder array DNL and INL under mismatch, worst of 20 (LSB, own rows) | ladder_network | array, RC | 0.75 and 1 | 0.39 and 0.47 | | |
| auxiliary array ratio error, matched units (%, own row) | aux_legs | array, RC | 0.2 | 0.014 | 0.013 | 0.016 |
| auxiliary array ratio error under mismatch, worst of 20 (%, own row) | aux_legs | array, RC | 1 | 0.16 | | |
| logic bench failures of 1024 codes | logic | RTL in Icarus | 0 | 0 | | |
| unknown outputs after reset | reset | RTL in Icarus | 0 | 0 | | |
| logic bench and reset test on the routed netlist (own rows) | logic_routed, reset_routed | routed netlist in Icarus | 0 | 0 and 0 | | |
| power at code 512, routed logic at transistor level (mW) | supply | extracted arrays | 4 | 2.30 | | |
| power-down current, clock running (uA, stretch) | supply | extracted arrays | 2 | | | 1.34 |
| model INL agreement, compensated (LSB) | model | model and extracted arrays | 0.15 | 0.0027 | 0.0025 | 0.0049 |
| model INL agreement, uncompensated, 142 codes (LSB, own row) | model | model and extracted arrays | 0.15 | 0.0026 | 0.0023 | 0.0051 |
| switch up-down difference, scaled to bit 6 (ohm, own row) | params | block runs | 25 | 2.17 | 9.36 | 7.28 |
| setup and hold slack (ns), route violations | flow | routed logic, OpenROAD reports | 0, 0, 0 | 8.86, 0.16, 0 | | |

Without compensation the same dc runs give 0.88 LSB of INL at tt, so the auxiliary DAC removes about 95% of the INL that the 50 ohm lines cause. The dc bench sweeps the connected core, with every block as transistors and nothing ideal between them. Against the schematic arrays (the CI run of commit a317d19), the extracted capacitance leaves every dc, settle, wake and tran figure as it was, and moves the phase margin by under 0.1 degree and the peak line current of an update by about 1%. The supply bench simulates the routed logic at transistor level (5,694 transistors), starting with its registers at code 512, and the clock keeps running in power-down. The peak line current of an update misses its stretch row at fast_hot after three attempts (see `doc/failures.rst`), and stands on the list of open items. That CI run takes far longer than the project's 60-minute budget (72 minutes, under the 120-minute limit), because the VCCD detector's lines into the shifters slow every point of the dc sweep; the design failure notes give the measurements. The runs that the design reviews asked for, and the crossings that CI does not run, are recorded in `doc/runs.rst`.

## Drawn cells

dac10_ladder_r and dac10_aux_r are drawn by the Magic scripts in `layout/` from the kit's res_high_po_1p41 generator, one device a unit at a pitch of 2 um, with two dummies at each end of the row and a substrate tap strip along both sides, all on VSSA. The two units of every 2R leg of the ladder sit mirror-symmetric about the row's centre, with the seven series units in the central slots, and the legs of the auxiliary array are interleaved about its centre. Inner wires are 1 um wide, and the longest strap is 106 um (5.6 ohm). Every locked row simulates both arrays as extracted with their wiring capacitance. Each array also has a configuration of its own that checks DRC and LVS and judges the array alone, extracted with its wire resistance.

dac10_buffer and dac10_bias are drawn from the kit's transistor, resistor and MIM generators, one finger a device, in rows whose terminals drop metal 2 stubs to a metal 3 track of each net, with metal 4 spines between the rows' channels. The buffer's input pair is one common-centroid row (A B B A A B B A) with a dummy at each end, in one n-well on its tail node inside one guard ring, the fold sinks and the mirror loads are interdigitated rows with dummies in their own rings, XMK3 sits in an n-well on the driver's gate, and the Miller capacitor is a 36 by 36 um MIM. The bias's reference device sits in the centre of one row with its two copies beside it and the eight ratio units four on each side, and its nine resistor units stand in one row with XR1 in the centre slot and a dummy at each end. Every locked row simulates both cells as extracted with their wiring capacitance. The build merges the parallel fingers of the extracted buffer into one device each (`layout/merge_fingers.py`), because Magic's netlist holds every finger as its own device, which slowed the dc and tran benches by 15 to 19 %. Each has a configuration that checks DRC and LVS and holds a row on the cell alone: the buffer's offset under 20 mismatch samples at tt (5 mV) and the bias current into the buffer's input device within 30 % of 10 uA at every corner.

| cell | devices and dummies | size (um) | area (um2) |
| --- | --- | --- | --- |
| dac10_ladder_r | 37 and 4 | 87.0 by 217.1 | 18,884 |
| dac10_aux_r | 63 and 4 | 139.0 by 201.1 | 27,947 |
| dac10_buffer | 40 devices and 6 dummies | 176.9 by 191.8 | 34,023 |
| dac10_bias | 34 devices and 4 dummies | 81.9 by 241.0 | 19,731 |

<img src="doc/dac10_ladder_r.png" width="140" alt="dac10_ladder_r layout"> <img src="doc/dac10_aux_r.png" width="200" alt="dac10_aux_r layout"> <img src="doc/dac10_buffer.png" width="240" alt="dac10_buffer layout"> <img src="doc/dac10_bias.png" width="110" alt="dac10_bias layout">

## Pins

| pin | direction | level | function |
| --- | --- | --- | --- |
| VDDA, VSSA | supply | 4.5 to 5.5 V, 0 V | analog supply and ground |
| VCCD | supply | 1.62 to 1.95 V | logic and level-shifter input supply |
| VREFH, VREFL | input | 2.5 V, 0 V | shared reference and its ground, each through a 50 ohm line |
| D[9:0] | input | VCCD | code, loaded on the rising edge of CLK |
| CLK, RST_N | input | VCCD | 20 MHz update clock and active-low reset |
| PD | input | VCCD | power-down, active high |
| OUT | output | 0 to 2.5 V | buffered output into 10 kohm in parallel with 50 pF |

After RST_N the code is 0 and the auxiliary code is 57, so the reference lines carry their constant load from reset on. While VDDA is below about 4.1 V at slow_cold (2.8 V at fast_hot), dac10_hold keeps both sides of every leg switch off, whatever PD and the code are. While VCCD is below about 1.3 V it holds the macro in power-down, so VCCD may be switched off with VDDA up. Hold RST_N low until VCCD is back, because the registers lose their code.

## Using the project

You need the sign-off command `signoff`, ngspice with its XSPICE code models and Icarus Verilog's ivlng library for d_cosim, Icarus Verilog, Magic, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy, matplotlib and pytest, and the klayout module of `$PYTHON_EXE`, which renders the layout images. `signoff` is the project's sign-off. It prints its verdict on its last line, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items in `signoff/pending`.

| command | what it does |
| --- | --- |
| `make` | builds the logic, the bench stimulus and the layouts of the drawn cells, runs every bench once at the typical corner, and prints the table of figures and the open rows by name. It fails only where a row that is neither open nor a stretch row misses, or a bench cannot run. |
| `make check` | builds everything, runs the tests of the measurement code, then `signoff run` whole on each configuration in `signoff/` |
| `make layout` | draws both resistor arrays, the buffer and the bias with Magic into `build/layout/CELL.gds`, prints the length and resistance of every array strap, and renders a small image of each cell into `build/layout/CELL.png` |
| `make layout-png` | copies the images into `doc/`, where they are committed |
| `make crossings` | runs each block's shortest bench once at the crossings that CI does not run |
| `make flow` | takes dac10_ctrl through the kit's OpenROAD flow into `build/flow` (the build does this once, and the flow bench again in its own folder) |
| `make gate-netlist` | converts the routed netlist into the SPICE subcircuit that the supply bench simulates, and checks it in reset |
| `make model-mismatch` | sweeps the real-number model over 1,000 resistor draws in each of two mismatch samples |
| `make hold-mismatch` | runs the hold bench under 20 mismatch samples at slow_cold with its two rows, which CI does not run |
| `make model-iref` | steps the model's reference current through every pair of codes (`CORNER=tt` by default) |
| `make datasheet RUN="..."` | writes the datasheet's table and plots from the sign-off runs in `build/signoff`, naming the run |

CI runs `.ci/run`, which installs what it needs and calls `make check`.

## Layout of the project

| folder | contents |
| --- | --- |
| `cells/` | one SPICE subcircuit a file: the leaf cells dac10_ladder_r, dac10_aux_r, dac10_switch, dac10_ls, dac10_hold, dac10_buffer and dac10_bias, and the parents dac10_ladder, dac10_auxdac, dac10_array, dac10_core and dac10 |
| `layout/` | the Magic scripts that draw dac10_ladder_r, dac10_aux_r, dac10_buffer and dac10_bias, their shared procedures, the script that draws their images, and the script that merges the extracted buffer's fingers |
| `rtl/` | dac10_ctrl, the compensation logic |
| `model/` | the real-number model dac10_model, which instantiates dac10_ctrl, and its runs |
| `flow/` | the OpenROAD flow configuration and script of dac10_ctrl, and the converter of its routed netlist |
| `tb/` | the logic's self-checking bench, its reset test, its truth table and the d_cosim wrapper |
| `benches/` | the ngspice decks and command benches, named as the figures of the specification name them, and the measurement code |
| `signoff/` | the configuration of the macro, one for each drawn array with their shared corners, the locked limits, the list of open items, the configuration of the crossings and that of the model's records |
| `tests/` | tests of the measurement code, and the planted faults |
| `doc/` | the datasheet and its scripts, the design review, notes on design failures, recorded runs, the plots and the layout images |

## Open items

Every row of the specification that is not met yet, and every part that is not built yet, stands in `signoff/pending` with its reason, and CI prints that list.
