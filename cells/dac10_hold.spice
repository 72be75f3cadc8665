* dac10 supply-good detector

.subckt dac10_hold hold vccd_good vccd_bad vccd vdda vssa

* reference current, about 13 nA at tt
* Every copy of the reference repeats the unit of its master, because the kit's
* narrow devices do not scale with width. The units are 4 um long, which narrows
* the spread of the release threshold under mismatch.
XMP1 ngate pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ unit of every PMOS copy
XMP2 pgate pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ same as XMP1
* Hold pgate one gate drop below VDDA while VDDA moves, because its own current
* is too small to slew it. The well of XMPG sits on pgate, so it is in accumulation.
XMPG pgate vdda pgate pgate sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2 $ about 500 fF
XMN1 ngate ngate vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ unit of every NMOS copy, weak inversion
XMNG vssa ngate vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=6 as=6 pd=21.2 ps=21.2 $ about 250 fF, so that the drain junctions on VDDA cannot drag ngate
XMN2a pgate ngate nres vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ four units give a PTAT drop near 50 mV
XMN2b pgate ngate nres vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ unit
XMN2c pgate ngate nres vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ unit
XMN2d pgate ngate nres vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ unit
XR1 nres nr1 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ 32 units of 200 kohm
XR2 nr1 nr2 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR3 nr2 nr3 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR4 nr3 nr4 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR5 nr4 nr5 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR6 nr5 nr6 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR7 nr6 nr7 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR8 nr7 nr8 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR9 nr8 nr9 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR10 nr9 nr10 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR11 nr10 nr11 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR12 nr11 nr12 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR13 nr12 nr13 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR14 nr13 nr14 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR15 nr14 nr15 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR16 nr15 nr16 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR17 nr16 nr17 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR18 nr17 nr18 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR19 nr18 nr19 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR20 nr19 nr20 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR21 nr20 nr21 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR22 nr21 nr22 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR23 nr22 nr23 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR24 nr23 nr24 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR25 nr24 nr25 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR26 nr25 nr26 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR27 nr26 nr27 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR28 nr27 nr28 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR29 nr28 nr29 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR30 nr29 nr30 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR31 nr30 nr31 vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit
XR32 nr31 vssa vssa sky130_fd_pr__res_high_po_0p35 l=200 $ unit

* start-up
* kickb starts at VSSA, so XMS1 feeds the reference until its mirror pulls kickb
* to VDDA. It is then off with no current, and a new ramp from a low VDDA re-arms it.
XMS1 ngate kickb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ kicks the reference while kickb is low
XMS2a kickb pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ two units disarm the kick
XMS2b kickb pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ unit
XMS3 vssa kickb vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ gate capacitance holds kickb low at power-up
XMS4P kick kickb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum inverter, kick is high while kickb is low
XMS4N kick kickb vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum inverter
XMS5 pgate kick vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ long, pulls pgate against its coupling to a rising VDDA without driving the reference far past its current
XMS6 good kick vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ keeps hold asserted while the stack source is kicked too

* reference health
* A starved reference creeps out of its low state over hundreds of microseconds
* at slow_cold, with its drops shrunk, and the hold released early on a 1 ms
* rise in some mismatch samples. starve compares the degenerated half of the
* core with its plain half. It rises while the reference is starved, re-arms the
* kick and holds good low, and sits at VSSA once the core carries its current.
XMHP starve pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ one unit, the current of the degenerated half
XMHNa starve ngate vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ two units of the plain half, so the margin is a factor of 2 either way
XMHNb starve ngate vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ unit
XMHC starve vdda starve starve sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ about 10 fF to VDDA lifts starve on a rising VDDA while the core is starved
XMHK kickb starve vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ re-arms the kick
XMHG good starve vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ holds good low

* sense stack, one long PMOS and one long NMOS drop above VSSA
XMT stack pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ one unit
XMTH stack pgate boost vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ one unit more while hold is asserted lifts the stack for hysteresis
XMTS boost hold_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum switch, for the least gate coupling
* Load boost and sinkh, because the switches' own gate edges kicked them on
* release. The kick ran the wrong way for about 30 ns and pulled good back
* under the threshold, which released the hold twice at sf.
XMTC vssa boost vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2 $ about 500 fF, inverted while boost sits near VDDA
XMD1a d1_1 drop1 stack stack sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ four long units in one well, near their zero-temperature-coefficient point
XMD1b d1_2 drop1 d1_1 stack sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ unit
XMD1c d1_3 drop1 d1_2 stack sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ unit
XMD1d drop1 drop1 d1_3 stack sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ unit
XMD3a drop1 drop1 d3_1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ six long units, near their zero-temperature-coefficient point
XMD3b d3_1 drop1 d3_2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ unit
XMD3c d3_2 drop1 d3_3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ unit
XMD3d d3_3 drop1 d3_4 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ unit
XMD3e d3_4 drop1 d3_5 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ unit
XMD3f d3_5 drop1 vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ unit

* comparator
* XMG turns on once VDDA is a PMOS drop above the stack. The stack does not move
* with VDDA, so the comparator follows a falling VDDA without slewing any node.
XMG good stack vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ one PMOS unit, with the fewest femtofarads from VDDA into the stack
XMGKa good ngate vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ three units of pull-down
XMGKb good ngate vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ unit
XMGKc good ngate vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ unit
XMGHa good ngate sinkh vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ one unit more while hold is asserted
XMGS sinkh hold vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum switch, for the least gate coupling
* A falling VDDA drags sinkh below VSSA through XMGC, so XMGHa pulls good down
* hard and the hold asserts early on a 10 us fall. Without it the hold asserted
* near 2.3 V in some mismatch samples at slow_cold and drew over 2 mA.
XMGC vdda sinkh vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2 $ about 500 fF, inverted while sinkh sits near VSSA

* hold driver
* good moves at nanoamperes and crosses the threshold slowly on a slow ramp, and
* the edge of hold couples back into good_n. A plain inverter then let hold
* chatter for about 2 us at slow_cold, so the first stage is a Schmitt trigger.
XMI1P1 schmitt_p good vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ strong, so hold follows good soon after it leaves VDDA
XMI1P2 good_n good schmitt_p vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ same as XMI1P1
XMI1N1 schmitt_n good vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ weak
XMI1N2 good_n good schmitt_n vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ same as XMI1N1
XMI1PF schmitt_p good_n vssa vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ feedback, weak against the stack
XMI1NF schmitt_n good_n vdda vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ feedback, weak against the stack
XMI6P hold_n good_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum inverter
XMI6N hold_n good_n vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum inverter
* The release edge needs no shaping here. Each switch releases its down gate
* through its own long turn-on driver, over tens of nanoseconds.
XMI2P hold hold_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ drives the hold gates of every switch
XMI2N hold hold_n vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ half of XMI2P

* VCCD detector
* A stack of long NMOS units with its gates on VCCD sinks one reference unit.
* The current rises with temperature and with the fast corner, and so does the
* units' overdrive, so the threshold moves by about 0.1 V over the corners.
XMCP csense pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ one unit
XMC1 csense vccd cs1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ 13 long units in series near their zero-temperature-coefficient point, so the release stays near 1.3 V at every corner
XMC2 cs1 vccd cs2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ unit
XMC3 cs2 vccd cs3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ unit
XMC4 cs3 vccd cs4 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ unit
XMC5 cs4 vccd cs5 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ unit
XMC6 cs5 vccd cs6 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ unit
XMC7 cs6 vccd cs7 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ unit
XMC8 cs7 vccd cs8 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ unit
XMC9 cs8 vccd cs9 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ unit
XMC10 cs9 vccd cs10 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ unit
XMC11 cs10 vccd cs11 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ unit
XMC12 cs11 vccd cs12 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ unit
XMC13 cs12 vccd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ unit
XMCH cs9 vccd_good vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ shorts four units once VCCD is good, for about 0.12 V of hysteresis

* VCCD detector gain stage, one unit while VCCD is low and none once it is good
XMCL cstage pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ one unit, so cstage rises within about 2 us at slow_cold
XMCN cstage csense vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ small gate load on csense
XMCAP cstage_n cstage vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum inverter, the only load on cstage
XMCAN cstage_n cstage vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum inverter
XMCBP cstage_p cstage_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum inverter
XMCBN cstage_p cstage_n vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum inverter

* VCCD detector drivers
* vccd_good and vccd_bad each rise slowly and fall fast, so the shifters'
* pull-downs are cut before preset turns on, and preset is off before they return.
XMCGP vccd_good cstage_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ slow rise into 42 enable gates
XMCGN vccd_good cstage_n vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ fast fall
XMCFP vccd_bad cstage_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ slow rise into 21 preset gates
XMCFN vccd_bad cstage_p vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ fast fall

.ends dac10_hold
