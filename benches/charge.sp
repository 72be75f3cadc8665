* dac10 reference-line charge per update

.include ../cells/dac10_ladder.spice
.include ../cells/dac10_auxdac.spice
.include ../cells/dac10_array.spice
.include ../cells/dac10_core.spice
.include ../cells/dac10.spice
.include dac10_logic_cosim.spice
.include ../build/stimulus/charge.inc

* shared reference and its ground, each through its 50 ohm line, with no decoupling
vref ref 0 2.5
rline_h ref vrefh 50
rline_l vrefl ground_line 50
vground ground_line 0 0

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* macro and its load
xdut out vrefh vrefl d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 clk rst_n pd vccd vdda 0 dac10
rload out 0 10k
cload out 0 50p

* Start the buffer's mirror and driver gates near their operating levels. From a
* cold start its cascoded PMOS mirror needs gmin stepping, which fails at slow_cold
* with the shifters and the hold in the matrix, and the operating point then comes
* from ngspice's transient fallback.
.nodeset v(xdut.xcore.xbuffer.mirror)={vdd-1.35} v(xdut.xcore.xbuffer.drive)={vdd-0.85}

.control
set num_threads=1
set wr_singlescale
save i(vref) i(vground)

* Keep the step at 2 ns at most, because the line current peaks last a few nanoseconds.
tran 1n 19.4u 0 2n
wrdata charge_lines.txt i(vref) i(vground)
rusage time
.endc

.end
