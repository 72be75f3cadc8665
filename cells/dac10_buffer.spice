* dac10 output buffer
.subckt dac10_buffer inp inn out ibias pd pdb vdda vssa

* bias references
XMB1 ibias ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 nf=2 ad=9.6 as=19.2 pd=33.2 ps=66.4 $ Vov near 0.25 V, the bias block needs ibias above 1.2 V
XMB2 nbias ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=9.6 as=9.6 pd=33.2 ps=33.2 $ 5 uA, fast enough to charge nbias on wake-up
XMB3 nbias nbias vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ 1/5 of a fold sink
XMB4 ptail ptail vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=9.6 as=9.6 pd=33.2 ps=33.2 $ 1/5 of the tail
XMB5 ptail nbias vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ same density as the fold sinks
XMB6 ncas ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 1.4 uA
XMB7 ncas ncas vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.95 l=20 ad=0.57 as=0.57 pd=3.1 ps=3.1 $ puts the fold nodes about 0.2 V above the sink Vdsat
XMB8 pcas nbias vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 1.2 uA
XMB9 pcas pcas vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ keeps M9 and M10 just above Vdsat to leave room for the driver gate
XMB10 nsink ibias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ fixed part of the sink reference
XMB11 nsink nsink vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=11 l=1 ad=6.6 as=6.6 pd=23.2 ps=23.2 $ 1/73 of the sink

* input pair
XMT tail ptail vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=4 ad=24 as=36 pd=82.4 ps=123.6 $ 25 uA, saturated with the input at 2.5 V at 4.5 V slow cold
XM1 foldp inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=60 l=8 nf=4 ad=18 as=27 pd=62.4 ps=93.6 $ gm/Id near 6 sets UGF against slew rate, area for flicker
XM2 foldm inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=60 l=8 nf=4 ad=18 as=27 pd=62.4 ps=93.6 $ matches M1

* folded cascode
XM3 foldm nbias vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 nf=2 ad=12 as=24 pd=41.2 ps=82.4 $ Vov near 0.5 V keeps gm and noise low
XM4 foldp nbias vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 nf=2 ad=12 as=24 pd=41.2 ps=82.4 $ matches M3
XM5 casm ncas foldm vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ weak inversion, low Vdsat
XM6 casp ncas foldp vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2 $ matches M5
XM7 mirror pcas casm vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2 $ takes most of the drain voltage off M5
XM8 drive pcas casp vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2 $ matches M7
XM9 loadm mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=30 l=6 nf=2 ad=9 as=18 pd=31.2 ps=62.4 $ Vov near 0.4 V, flicker against the mirror pole
XM10 loadp mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=30 l=6 nf=2 ad=9 as=18 pd=31.2 ps=62.4 $ matches M9
XM11 mirror pcas loadm vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2 $ low Vdsat for the drive headroom
XM12 drive pcas loadp vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2 $ matches M11

* Copy the load current into the sink reference. The sink then grows by up to
* about 60 % during a falling slew and shrinks during a rising one.
XMB12 nsink mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3.6 l=6 ad=2.16 as=2.16 pd=8.4 ps=8.4 $ 1.7 uA, two thirds of the sink reference

* output stage
XM13 out drive vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=800 l=1 nf=40 ad=240 as=252 pd=824 ps=865.2 $ gm/Id near 17 at 120 uA, l=1 raises Vsg for the cascode headroom
XM14 out nsink vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=800 l=1 nf=40 ad=240 as=252 pd=824 ps=865.2 $ 190 uA in weak inversion, Vdsat near 70 mV

* The capacitor returns to the cascode source casp, not to drive. This keeps
* the UGF above 2 MHz at 39 mV, where the output stage gain is near one.
XC1 out casp sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF sets UGF near 4 MHz and keeps slew above 4 V/us at slow cold

* Pull drive down whenever the driver carries less than about 5 uA, so that it
* stays near conduction after wake-up and falling slews. The clamp current
* goes into nsink and speeds up the fall.
XMK1 sense drive vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=8 ad=48 as=60 pd=164.8 ps=206 $ 1/5 of the driver
XMK2 sense nsink vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ about 1 uA, trips near 5 uA of driver current
XMK3 nsink sense drive drive sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ takes the full first stage current

* power down
XMS1 ibias pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ gate clamp, carries only leakage
XMS2 ptail pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ gate clamp, carries only leakage
XMS3 pcas pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ gate clamp, carries only leakage
XMS4 mirror pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ gate clamp, carries only leakage
XMS5 drive pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ gate clamp, carries only leakage
XMS6 sense pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ gate clamp, carries only leakage
XMS7 nbias pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ gate clamp, carries only leakage
XMS8 ncas pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ gate clamp, carries only leakage
XMS9 nsink pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ gate clamp, carries only leakage

.ends dac10_buffer
