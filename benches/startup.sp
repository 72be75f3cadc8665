* dac10 bias start-up

.include ../cells/dac10_ladder.spice
.include ../cells/dac10_auxdac.spice
.include ../cells/dac10_array.spice
.include code_pins.inc

* mid-code, with its auxiliary code
.param code=512 aux=25

* the bias current is read through vmeter, whose default tolerance leaves a false tail of 1.5 uA
.option reltol=1e-4 abstol=1e-13

* VDDA rises from 0 V over rise, and PD is released at release
.param rise=1u pdlevel=1 release=10u
vdda vdda 0 pwl(0 0 {rise} {vdd})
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
save v(vdda) i(vmeter)

* Release PD once VDDA is up and the hold has let go, which avoids an operating point at full VDDA
tran 5n 15u 0 5n
wrdata startup_release.txt v(vdda) i(vmeter)

* rising ramps with PD low
alterparam rise=10u
alterparam pdlevel=0
reset
tran 5n 16u 0 5n
wrdata startup_ramp10u.txt v(vdda) i(vmeter)
alterparam rise=1m
reset
tran 500n 1.006m 0 500n
wrdata startup_ramp1m.txt v(vdda) i(vmeter)
rusage time
.endc

.end
