* dac10 ladder array linearity over all codes

* switch on-resistance of bit 6, scaled with each switch's units
.param ron6=54 vref=2.5

* code sweep and reference
vcode code 0 0
vrefh vrefh 0 {vref}

* thermometer legs, up while the upper code reaches them
bt1 ut1 0 v = {vref} * u(floor((v(code) + 0.5) / 128) - 0.5)
bt2 ut2 0 v = {vref} * u(floor((v(code) + 0.5) / 128) - 1.5)
bt3 ut3 0 v = {vref} * u(floor((v(code) + 0.5) / 128) - 2.5)
bt4 ut4 0 v = {vref} * u(floor((v(code) + 0.5) / 128) - 3.5)
bt5 ut5 0 v = {vref} * u(floor((v(code) + 0.5) / 128) - 4.5)
bt6 ut6 0 v = {vref} * u(floor((v(code) + 0.5) / 128) - 5.5)
bt7 ut7 0 v = {vref} * u(floor((v(code) + 0.5) / 128) - 6.5)
rt1 ut1 t1 {ron6 / 2}
rt2 ut2 t2 {ron6 / 2}
rt3 ut3 t3 {ron6 / 2}
rt4 ut4 t4 {ron6 / 2}
rt5 ut5 t5 {ron6 / 2}
rt6 ut6 t6 {ron6 / 2}
rt7 ut7 t7 {ron6 / 2}

* binary legs, bit k of the code
bb0 ub0 0 v = {vref} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bb1 ub1 0 v = {vref} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bb2 ub2 0 v = {vref} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bb3 ub3 0 v = {vref} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bb4 ub4 0 v = {vref} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bb5 ub5 0 v = {vref} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bb6 ub6 0 v = {vref} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
rb0 ub0 s0 {ron6 * 64}
rb1 ub1 s1 {ron6 * 32}
rb2 ub2 s2 {ron6 * 16}
rb3 ub3 s3 {ron6 * 8}
rb4 ub4 s4 {ron6 * 4}
rb5 ub5 s5 {ron6 * 2}
rb6 ub6 s6 {ron6}

* termination, the held-down copy of bit 0
rterm sterm 0 {ron6 * 64}

* array with LOUT unloaded, as at the buffer's input
xdut lout s0 s1 s2 s3 s4 s5 s6 t1 t2 t3 t4 t5 t6 t7 sterm 0 dac10_ladder_r

.control
set num_threads=1
dc vcode 0 1023 1
wrdata ladder_out.txt v(lout)
rusage time
.endc

.end
