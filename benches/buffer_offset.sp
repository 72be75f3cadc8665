* dac10 buffer offset in unity gain

* Power the buffer and enable it
vvdda vdda 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* Drive the input at the level of code 512 through the ladder's source resistance
vlevel level 0 1.25
rsource level inp 10k

* Draw the bias current from the ibias pin, as the bias block does
ibias ibias 0 10u

* Load the output as the macro's pin
rload out 0 10k
cload out 0 50p

* Close the loop in unity gain
xbuffer inp out out ibias pd pdb vdda 0 dac10_buffer

.control
set num_threads=1
op

* Print the offset in mV
let offset = 1000 * (v(out) - v(inp))
let offset_abs = abs(offset)
echo "offset_mv = $&offset"
echo "offset_abs_mv = $&offset_abs"
rusage time
.endc

.end
