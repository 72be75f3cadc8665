* dac10 supply and reference power

.include ../cells/dac10_ladder.spice
.include ../cells/dac10_auxdac.spice
.include ../cells/dac10_array.spice
.include ../cells/dac10_core.spice
.include ../cells/dac10.spice
.include dac10_logic_cosim.spice
.include ../build/stimulus/supply.inc

* shared reference and its ground, each through its 50 ohm line
vref ref 0 2.5
rline_h ref vrefh 50
rline_l vrefl 0 50

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* macro and its load
xdut out vrefh vrefl d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 clk rst_n pd vccd vdda 0 dac10
rload out 0 10k
cload out 0 50p

.control
set num_threads=1
save v(out) v(vdda) v(vccd) v(ref) i(vdda) i(vccd) i(vref)
tran 5n 4.7u 0 5n

* code 512 with the clock running, then power-down with the clock still running
let power = -(v(vdda) * i(vdda) + v(vccd) * i(vccd) + v(ref) * i(vref))
let current = -(i(vdda) + i(vccd) + i(vref))
meas tran level find v(out) at=2.1u
meas tran running avg power from=1.2u to=2.2u
meas tran parked avg current from=3.7u to=4.7u
let power_mw = running * 1e3
let pd_ua = parked * 1e6

* The logic core runs in d_cosim here and draws no current, so the figures
* carry the cosim name until the synthesized netlist takes its place.
if abs(level - 1.25) lt 0.02
  echo "power_cosim_mw = $&power_mw"
  echo "pd_cosim_ua = $&pd_ua"
end
rusage time
.endc

.end
