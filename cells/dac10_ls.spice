* dac10 level shifter

.subckt dac10_ls in out outb enable preset vccd vdda vssa

* invert the input at VCCD
XMI1 inb in vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ twice the NMOS for hole mobility
XMI2 inb in vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ drives one latch gate only

* latch
XML1 xb in pull1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ wins against XML3 down to VCCD 1.2 V at sf and -40 C
XML2 x inb pull2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ same as XML1
XML3 xb x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ weak so that the pull-downs win at 5.5 V
XML4 x xb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ same as XML3

* VCCD-good gating
* While VCCD is below its good level, enable cuts both pull-downs and preset holds
* xb low, so out is high. Cutting only one side would let the other pull-down
* fight preset at a VCCD between 0 V and the good level and leave both nodes low.
XMLE1 pull1 enable vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ gate at VDDA, so it adds about a fifth of XML1's resistance at VCCD 1.62 V
XMLE2 pull2 enable vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ same as XMLE1
XMLP xb preset vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ beats XML3 several times over at any VDDA, light load on preset

* buffer both sides
XMB1 out xb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ 400 fF in under 3 ns
XMB2 out xb vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ balanced with XMB1
XMB3 outb x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ same as XMB1
XMB4 outb x vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.8 as=1.8 pd=7.2 ps=7.2 $ same as XMB2

.ends dac10_ls
