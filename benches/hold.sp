* dac10 supply-ramp hold

.include ../cells/dac10_ladder.spice
.include ../cells/dac10_auxdac.spice
.include ../cells/dac10_array.spice
.include code_pins.inc
.include ../build/stimulus/hold.inc

* mid-code, with its auxiliary code, and the update clock held still
.param code=512 aux=25 pdlevel=0
vccd vccd 0 {vccd}
vpd pd_drive 0 {vccd*pdlevel}
rpd pd_drive pd 100

* shared reference and its ground, each through its 50 ohm line
vref ref 0 2.5
rline_h ref vrefh 50
rline_l vrefl ground_line 50
vground ground_line 0 0

* arrays, bias and buffer with its load
xarray lout pd5 pd5b vrefh vrefl pd t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6
+ a0 a1 a2 a3 a4 a5 vccd vdda 0 dac10_array
xbias ibias pd5 pd5b vdda 0 dac10_bias
xbuffer lout out out ibias pd5 pd5b vdda 0 dac10_buffer
cwire_ibias ibias 0 50f
rload out 0 10k
cload out 0 50p

.control
set num_threads=1
set wr_singlescale
save v(vdda) v(xarray.hold) i(vref) i(vground)

* VDDA ramps up and down over 1 ms and 10 us, with PD low, then with PD high
tran 20n 2.14m 0 500n
wrdata hold_pd_low.txt v(vdda) v(xarray.hold) i(vref) i(vground)
alterparam pdlevel=1
reset
tran 20n 2.14m 0 500n
wrdata hold_pd_high.txt v(vdda) v(xarray.hold) i(vref) i(vground)
rusage time
.endc

.end
