* dac10 supply sequencing

.include ../cells/dac10_ladder.spice
.include ../cells/dac10_auxdac.spice
.include ../cells/dac10_array.spice
.include ../cells/dac10_core.spice
.include ../cells/dac10.spice
.include dac10_logic_cosim.spice
.include ../build/stimulus/sequence.inc

* shared reference and its ground, each through its 50 ohm line
vref ref 0 2.5
rline_h ref vrefh 50
rline_l vrefl ground_line 50
vground ground_line 0 0

* macro and its load
xdut out vrefh vrefl d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 clk rst_n pd vccd vdda 0 dac10
rload out 0 10k
cload out 0 50p

.control
set num_threads=1
set wr_singlescale
save v(vccd) v(vdda) i(vdda) i(vref) i(vground) v(out) v(xdut.xcore.pd5) v(xdut.xcore.pd5b) v(xdut.xcore.xarray.t1h) v(xdut.xcore.xarray.t1hb) v(xdut.xcore.xarray.t2h) v(xdut.xcore.xarray.t2hb) v(xdut.xcore.xarray.t3h) v(xdut.xcore.xarray.t3hb) v(xdut.xcore.xarray.t4h) v(xdut.xcore.xarray.t4hb) v(xdut.xcore.xarray.t5h) v(xdut.xcore.xarray.t5hb) v(xdut.xcore.xarray.t6h) v(xdut.xcore.xarray.t6hb) v(xdut.xcore.xarray.t7h) v(xdut.xcore.xarray.t7hb) v(xdut.xcore.xarray.b0h) v(xdut.xcore.xarray.b0hb) v(xdut.xcore.xarray.b1h) v(xdut.xcore.xarray.b1hb) v(xdut.xcore.xarray.b2h) v(xdut.xcore.xarray.b2hb) v(xdut.xcore.xarray.b3h) v(xdut.xcore.xarray.b3hb) v(xdut.xcore.xarray.b4h) v(xdut.xcore.xarray.b4hb) v(xdut.xcore.xarray.b5h) v(xdut.xcore.xarray.b5hb) v(xdut.xcore.xarray.b6h) v(xdut.xcore.xarray.b6hb) v(xdut.xcore.xarray.a0h) v(xdut.xcore.xarray.a0hb) v(xdut.xcore.xarray.a1h) v(xdut.xcore.xarray.a1hb) v(xdut.xcore.xarray.a2h) v(xdut.xcore.xarray.a2hb) v(xdut.xcore.xarray.a3h) v(xdut.xcore.xarray.a3hb) v(xdut.xcore.xarray.a4h) v(xdut.xcore.xarray.a4hb) v(xdut.xcore.xarray.a5h) v(xdut.xcore.xarray.a5hb)

* VDDA up with VCCD absent, VCCD levels and slow ramps with RST_N low, then RST_N and one update
tran 10n 218.2u 0 200n
wrdata sequence_out.txt v(vccd) v(vdda) i(vdda) i(vref) i(vground) v(out) v(xdut.xcore.pd5) v(xdut.xcore.pd5b) v(xdut.xcore.xarray.t1h) v(xdut.xcore.xarray.t1hb) v(xdut.xcore.xarray.t2h) v(xdut.xcore.xarray.t2hb) v(xdut.xcore.xarray.t3h) v(xdut.xcore.xarray.t3hb) v(xdut.xcore.xarray.t4h) v(xdut.xcore.xarray.t4hb) v(xdut.xcore.xarray.t5h) v(xdut.xcore.xarray.t5hb) v(xdut.xcore.xarray.t6h) v(xdut.xcore.xarray.t6hb) v(xdut.xcore.xarray.t7h) v(xdut.xcore.xarray.t7hb) v(xdut.xcore.xarray.b0h) v(xdut.xcore.xarray.b0hb) v(xdut.xcore.xarray.b1h) v(xdut.xcore.xarray.b1hb) v(xdut.xcore.xarray.b2h) v(xdut.xcore.xarray.b2hb) v(xdut.xcore.xarray.b3h) v(xdut.xcore.xarray.b3hb) v(xdut.xcore.xarray.b4h) v(xdut.xcore.xarray.b4hb) v(xdut.xcore.xarray.b5h) v(xdut.xcore.xarray.b5hb) v(xdut.xcore.xarray.b6h) v(xdut.xcore.xarray.b6hb) v(xdut.xcore.xarray.a0h) v(xdut.xcore.xarray.a0hb) v(xdut.xcore.xarray.a1h) v(xdut.xcore.xarray.a1hb) v(xdut.xcore.xarray.a2h) v(xdut.xcore.xarray.a2hb) v(xdut.xcore.xarray.a3h) v(xdut.xcore.xarray.a3hb) v(xdut.xcore.xarray.a4h) v(xdut.xcore.xarray.a4hb) v(xdut.xcore.xarray.a5h) v(xdut.xcore.xarray.a5hb)
rusage time
.endc

.end
