* dac10 supply and reference power

.include ../cells/dac10_ladder.spice
.include ../cells/dac10_auxdac.spice
.include ../cells/dac10_array.spice
.include ../cells/dac10_core.spice
.include ../cells/dac10.spice
.include ../build/logic/dac10_logic_gates.spice
.include ../build/stimulus/supply.inc
.include ../build/stimulus/supply_state.inc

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

* Use KLU. The routed logic is about 5,700 transistors, and .noise is not run here.
.options klu

.control
set num_threads=1
save v(out) v(vdda) v(vccd) v(ref) i(vdda) i(vccd) i(vref)

* Start from an operating point with the registers at code 512, so the output is
* settled from the first clock edge on. The windows are those of the supply
* stimulus: ten cycles running, PD at 0.6 us, ten cycles from 2.1 us.
tran 1n 2.6u 0 5n

* code 512 with the clock running, then power-down with the clock still running
let power = -(v(vdda) * i(vdda) + v(vccd) * i(vccd) + v(ref) * i(vref))
let current = -(i(vdda) + i(vccd) + i(vref))
let logic_current = -i(vccd)
meas tran level_start find v(out) at=0.1u
meas tran level find v(out) at=0.6u
meas tran running avg power from=0.1u to=0.6u
meas tran parked avg current from=2.1u to=2.6u
meas tran parked_logic avg logic_current from=2.1u to=2.6u
let power_mw = running * 1e3
let pd_ua = parked * 1e6
let pd_logic_ua = parked_logic * 1e6
echo "supply: output $&level_start V at 0.1 us and $&level V at 0.6 us, VCCD $&pd_logic_ua uA of the power-down current"

* Print the figures only from a live macro at code 512
if abs(level - 1.25) lt 0.02 & abs(level_start - 1.25) lt 0.02
  echo "power_mw = $&power_mw"
  echo "pd_ua = $&pd_ua"
end
rusage time
.endc

.end
