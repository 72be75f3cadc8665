* dac10 bias generator

.subckt dac10_bias ibias pd pdb vdda vssa

* mirror the branches
XMP1 nc pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=9.6 as=9.6 pd=33.2 ps=33.2 $ long channel keeps the branch ratio within 1.5 %/V of VDDA
XMP2 pb pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=9.6 as=9.6 pd=33.2 ps=33.2 $ matches XMP1

* reference branch
XMN4 nc nc nb vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2 $ sets nc one Vgs above nb for the cascodes
XMN1 nb nb vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ weak inversion at 5 uA

* ratio branch
XMN5 pb nc nd vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2 $ holds nd at nb, since impact ionization above 3 V adds 5 %/V
XMN2a nd nb ns vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ ratio of 8 to XMN1
XMN2b nd nb ns vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ ratio unit
XMN2c nd nb ns vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ ratio unit
XMN2d nd nb ns vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ ratio unit
XMN2e nd nb ns vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ ratio unit
XMN2f nd nb ns vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ ratio unit
XMN2g nd nb ns vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ ratio unit
XMN2h nd nb ns vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ ratio unit
XR1 ns vssa vssa sky130_fd_pr__res_high_po_1p41 l=230 $ 53 kohm gives 2.2 uA of PTAT current

* A share of V(nd)/R2 is added to the PTAT current because the poly resistor
* alone lets the current fall to 0.69 of tt at slow_cold and rise to 1.46 at fast_hot.
XR2a nd nr1 vssa sky130_fd_pr__res_high_po_1p41 l=172.5 $ 8 units, 2.7 uA at tt
XR2b nr1 nr2 vssa sky130_fd_pr__res_high_po_1p41 l=172.5 $ unit
XR2c nr2 nr3 vssa sky130_fd_pr__res_high_po_1p41 l=172.5 $ unit
XR2d nr3 nr4 vssa sky130_fd_pr__res_high_po_1p41 l=172.5 $ unit
XR2e nr4 nr5 vssa sky130_fd_pr__res_high_po_1p41 l=172.5 $ unit
XR2f nr5 nr6 vssa sky130_fd_pr__res_high_po_1p41 l=172.5 $ unit
XR2g nr6 nr7 vssa sky130_fd_pr__res_high_po_1p41 l=172.5 $ unit
XR2h nr7 vssa vssa sky130_fd_pr__res_high_po_1p41 l=172.5 $ unit

* copy to the buffer
XMN6a ibias nc no vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2 $ cascode keeps the copy at Vds of XMN1
XMN6b ibias nc no vssa sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2 $ cascode unit
XMN3a no nb vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ two units of XMN1 give 10 uA
XMN3b no nb vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2 $ copy unit

* start-up
* kick is charged high in power-down or coupled up by a VDDA ramp, pulls pb low
* until nb rises, and is then held at 0 V with no current by XMS3.
XMS1 pb kick sw vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ limits the kick to about 110 uA at ibias
XMS2 sw pdb vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ blocks the kick in power-down
XMS3 kick nb vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ disarms within 0.4 us at slow_cold
XMS4 kick pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ arms in power-down
XC1 kick vdda sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF, ten times the node's own load

* power-down clamps
XMD1 nb pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ minimum that holds the gates
XMD2 nc pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ same
XMD3 pb pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ same

.ends dac10_bias
