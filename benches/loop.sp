* dac10 buffer loop gain

.include ../cells/dac10_ladder.spice
.include ../cells/dac10_auxdac.spice
.include ../cells/dac10_array.spice
.include code_pins.inc

.param code=16 aux=46

* shared reference and its ground, each through its 50 ohm line
vref ref 0 2.5
rline_h ref vrefh 50
rline_l vrefl 0 50

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vpd pd 0 0

* arrays, bias and buffer, with the loop broken at the inverting input
xarray lout pd5 pd5b vrefh vrefl pd t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6
+ a0 a1 a2 a3 a4 a5 vccd vdda 0 dac10_array
xbias ibias pd5 pd5b vdda 0 dac10_bias
xbuffer lout inn out ibias pd5 pd5b vdda 0 dac10_buffer
vinject inn out dc 0 ac 1
cwire_ibias ibias 0 50f
rload out 0 10k
cload out 0 50p

* Start the buffer's mirror and driver gates near their operating levels. From a
* cold start its cascoded PMOS mirror needs gmin stepping, which fails at slow_cold
* with the shifters and the hold in the matrix, and the operating point then comes
* from ngspice's transient fallback.
.nodeset v(xbuffer.mirror)={vdd-1.35} v(xbuffer.drive)={vdd-0.85}

.control
set num_threads=1

* code 16
op
let level16 = v(out)
ac dec 40 100 100meg
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
wrdata loop16.txt loop_db loop_phase
meas ac gain16_db find loop_db at=100
meas ac ugf16 when loop_db=0
meas ac phase16 find loop_phase at=ugf16

* code 512
alterparam code=512 aux=25
reset
op
let level512 = v(out)
ac dec 40 100 100meg
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
wrdata loop512.txt loop_db loop_phase
meas ac gain512_db find loop_db at=100
meas ac ugf512 when loop_db=0
meas ac phase512 find loop_phase at=ugf512

* code 1008
alterparam code=1008 aux=46
reset
op
let level1008 = v(out)
ac dec 40 100 100meg
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
wrdata loop1008.txt loop_db loop_phase
meas ac gain1008_db find loop_db at=100
meas ac ugf1008 when loop_db=0
meas ac phase1008 find loop_phase at=ugf1008

* print the worst margin only when every output sits at its code
let pm16 = 180 + ac1.phase16
let pm512 = 180 + ac2.phase512
let pm1008 = 180 + ac3.phase1008
echo "pm16_deg = $&pm16"
echo "pm512_deg = $&pm512"
echo "pm1008_deg = $&pm1008"
let live = abs(op1.level16 - 0.0390625) lt 0.02 & abs(op2.level512 - 1.25) lt 0.02 & abs(op3.level1008 - 2.4609375) lt 0.02
if live
  let pm = pm16
  if pm512 lt pm
    let pm = pm512
  end
  if pm1008 lt pm
    let pm = pm1008
  end
  echo "pm_deg = $&pm"
end
rusage time
.endc

.end
