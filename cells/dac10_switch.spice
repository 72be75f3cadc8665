* dac10 leg switch
.subckt dac10_switch in inb pd pdb hold leg vrefh vrefl vdda vssa params: units=64

* Keep the finger width fixed from 8 units up, so the switch resistance of those
* legs scales exactly with 1/units. Smaller legs use one narrower finger.
.param fingers={max(1, floor(units/8))}
.param drain_stripes={floor((fingers + 1)/2)}
.param source_stripes={floor(fingers/2) + 1}

* device widths
.param w_pup={1.5*units}
.param w_nup={0.4375*units}
.param w_ndown={0.5*units}

* Size every final gate driver narrow and long, its length falling as the leg
* grows, so that the gates of the big legs move over tens of nanoseconds. Edges of
* one or two nanoseconds put peaks of 16 to 19 mA into the reference lines.
.param l_edge={min(20, 537.6/units)}
.param l_turn_on={min(20, 1075.2/units)}

* up transmission gate
XMPUP leg gate_pup vrefh vrefh sky130_fd_pr__pfet_g5v0d10v5 w={w_pup} l=0.5 nf={fingers} $ sets Rup equal to Rdown at tt, and its temperature slope follows the down nfet
+ ad={drain_stripes*0.6*w_pup/fingers} as={source_stripes*0.6*w_pup/fingers}
+ pd={drain_stripes*2*(w_pup/fingers + 0.6)} ps={source_stripes*2*(w_pup/fingers + 0.6)}
XMNUP leg gate_nup vrefh vssa sky130_fd_pr__nfet_g5v0d10v5 w={w_nup} l=0.5 nf={fingers} $ 0.4375 um at units=1, its VDDA slope offsets that of the down nfet
+ ad={drain_stripes*0.6*w_nup/fingers} as={source_stripes*0.6*w_nup/fingers}
+ pd={drain_stripes*2*(w_nup/fingers + 0.6)} ps={source_stripes*2*(w_nup/fingers + 0.6)}

* down switch
XMNDOWN leg gate_ndown vrefl vssa sky130_fd_pr__nfet_g5v0d10v5 w={w_ndown} l=0.5 nf={fingers} $ 0.5 um at units=1, about 54 ohm at tt for units=64
+ ad={drain_stripes*0.6*w_ndown/fingers} as={source_stripes*0.6*w_ndown/fingers}
+ pd={drain_stripes*2*(w_ndown/fingers + 0.6)} ps={source_stripes*2*(w_ndown/fingers + 0.6)}

* decode leg code and power-down
XMREQP1 up_request_n inb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5 ad=0.756 as=0.756 pd=3.72 ps=3.72 $ series pair of the NOR
XMREQP2 up_request pd up_request_n vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5 ad=0.756 as=0.756 pd=3.72 ps=3.72 $ series pair of the NOR
XMREQN1 up_request inb vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum, light load on inb
XMREQN2 up_request pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum
XMREQP3 down_request in vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum, light load on in
XMREQP4 down_request pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ minimum
XMREQN3 down_request in down_request_n vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ series pair of the NAND
XMREQN4 down_request_n pdb vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ series pair of the NAND

* Hold the up side off until gate_ndown is low, and the down side off until
* gate_nup is low. The up nfet turns off last, and its gate must fall below vtn
* rather than vrefh + vtn, because the leg drops to 0 V once the down nfet is on.
* The hold input turns both sides off and overrides pd.
XMUPENP1 up_enable_n down_request up_hold vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ weak pull-up, up side turns on late and off early
XMUPENP2 up_enable gate_ndown up_enable_n vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ weak pull-up moves the gate_ndown threshold toward vtn
XMUPENN1 up_enable down_request vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ fast turn-off of the up side
XMUPENN2 up_enable gate_ndown vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ strong against the pull-up for a low threshold
XMUPENP3 up_hold hold vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ hold, wide so the weak pull-up still sets the timing
XMUPENN3 up_enable hold vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ hold
XMDNENP1 down_enable_n up_request down_hold vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ weak pull-up, down side turns on late and off early
XMDNENP2 down_enable gate_nup down_enable_n vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ weak pull-up moves the gate_nup threshold toward vtn
XMDNENN1 down_enable up_request vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ fast turn-off of the down side
XMDNENN2 down_enable gate_nup vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ strong against the pull-up for a low threshold
XMDNENP3 down_hold hold vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ hold, wide so the weak pull-up still sets the timing
XMDNENN3 down_enable hold vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ hold

* up gate drivers
XMDRVP1 gate_pup up_enable vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l={l_edge} $ about 50 ns turn-off of the thermometer legs at tt
+ ad=0.252 as=0.252 pd=2.04 ps=2.04
XMDRVN1 gate_pup up_enable vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l={l_edge} $ about 50 ns turn-on, after the down nfet is off
+ ad=0.252 as=0.252 pd=2.04 ps=2.04
XMDRVP2 gate_nup gate_pup vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l={l_edge} $ up nfet gate, same edge as the pfet
+ ad=0.504 as=0.504 pd=2.88 ps=2.88
XMDRVN2 gate_nup gate_pup vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l={l_edge} $ up nfet gate, same edge as the pfet
+ ad=0.252 as=0.252 pd=2.04 ps=2.04

* down gate drivers
XMDRVP3 down_enable_b down_enable vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ fast turn-off of the down nfet
XMDRVN3 down_enable_b down_enable vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ long, delays the down turn-on only
XMDRVP4 gate_ndown down_enable_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l={l_turn_on} $ twice as slow, since the down turn-on dumps the leg charge into VREFL, also at the release of a hold
+ ad=0.252 as=0.252 pd=2.04 ps=2.04
XMDRVN4 gate_ndown down_enable_b vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l={l_edge} $ down nfet turn-off
+ ad=0.252 as=0.252 pd=2.04 ps=2.04

.ends dac10_switch
