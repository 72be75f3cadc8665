* dac10 bias start-up

.include ../cells/dac10_ladder.spice
.include ../cells/dac10_auxdac.spice
.include ../cells/dac10_array.spice
.include code_pins.inc

* mid-code, with its auxiliary code
.param code=512 aux=25

* the bias current is read through vmeter, whose default tolerance leaves a false tail of 1.5 uA
.option reltol=1e-4 abstol=1e-13

* PD release first, then VDDA ramps of 10 us and 1 ms with PD low
.param vstart={vdd} ramp=10n pdlevel=1 release=2u
vdda vdda 0 pwl(0 {vstart} {ramp} {vdd})
vccd vccd 0 {vccd}
vpd pd_drive 0 pwl(0 {vccd*pdlevel} {release} {vccd*pdlevel} {release+1n} 0)
rpd pd_drive pd 100

* shared reference and its ground, each through its 50 ohm line
vref ref 0 2.5
rline_h ref vrefh 50
rline_l vrefl 0 50

* arrays, bias and its buffer load, with the bias current measured between them
xarray lout pd5 pd5b vrefh vrefl pd t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6
+ a0 a1 a2 a3 a4 a5 vccd vdda 0 dac10_array
xbias ibias pd5 pd5b vdda 0 dac10_bias
vmeter ibias_load ibias 0
xbuffer lout out out ibias_load pd5 pd5b vdda 0 dac10_buffer
cwire_ibias ibias 0 50f
rload out 0 10k
cload out 0 50p

.control
set num_threads=1
set wr_singlescale
save v(vdda) i(vmeter) i(vref)
tran 2n 6u 0 2n
wrdata startup_release.txt v(vdda) i(vmeter) i(vref)
alterparam vstart=0
alterparam ramp=10u
alterparam pdlevel=0
reset
tran 5n 16u 0 5n
wrdata startup_ramp10u.txt v(vdda) i(vmeter) i(vref)
alterparam ramp=1m
reset
tran 100n 1.006m 0 100n
wrdata startup_ramp1m.txt v(vdda) i(vmeter) i(vref)
rusage time
.endc

.end
