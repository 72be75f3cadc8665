* dac10 output noise at mid-code

.include ../cells/dac10_ladder.spice
.include ../cells/dac10_auxdac.spice
.include ../cells/dac10_array.spice
.include ../cells/dac10_core.spice
.include code_pins.inc

* mid-code, with its auxiliary code
.param code=512 aux=25

* shared reference and its ground, each through its 50 ohm line
vref ref 0 dc 2.5 ac 1
rline_h ref vrefh 50
rline_l vrefl 0 50

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vpd pd 0 0

* analog core and its load
xdut out vrefh vrefl pd t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6 a0 a1 a2 a3 a4 a5 vccd vdda 0 dac10_core
rload out 0 10k
cload out 0 50p

* Start the buffer's mirror and driver gates near their operating levels. From a
* cold start its cascoded PMOS mirror needs gmin stepping, which fails at slow_cold
* with the shifters and the hold in the matrix, and the operating point then comes
* from ngspice's transient fallback.
.nodeset v(xdut.xbuffer.mirror)={vdd-1.35} v(xdut.xbuffer.drive)={vdd-0.85}

.control
set num_threads=1
op
let level = v(out)
ac lin 1 10k 10k
let gain_db = vdb(out) - vdb(xdut.lout)
noise v(out) vref lin 1 10k 10k
setplot noise1
let vn = onoise_spectrum * 1e9

* print the figure only for a live macro: output at 1.25 V and a unity-gain buffer
echo "level_v = $&op1.level"
echo "gain_db = $&ac1.gain_db"
if abs(op1.level - 1.25) lt 0.02
  if abs(ac1.gain_db) lt 0.1
    echo "vn_nv = $&vn"
  end
end
rusage time
.endc

.end
