* dac10 bias current into the buffer's input device

* VDDA from the corner's supply, PD low and PDB high, each through 100 ohm
vdda vdda 0 {vdd}
vpd pd_drive 0 0
rpd pd_drive pd 100
vpdb pdb_drive 0 {vdd}
rpdb pdb_drive pdb 100

* the bias, with its current measured on the way to the load
xbias ibias pd pdb vdda 0 dac10_bias
vmeter ibias_load ibias 0

* the buffer's input device, diode-connected on VDDA as XMB1 of dac10_buffer
xload ibias_load ibias_load vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 nf=2 ad=9.6 as=19.2 pd=33.2 ps=66.4

.control
set num_threads=1
op
let ibias_ua = i(vmeter) * 1e6
let ibias_error_pct = abs(ibias_ua - 10) * 10
print ibias_ua
print ibias_error_pct
.endc

.end
