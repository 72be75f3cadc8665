* dac10 auxiliary array leg currents and ratios

* every leg up, 2.5 V from its switch node to vrefl
vs0 s0 0 2.5
vs1 s1 0 2.5
vs2 s2 0 2.5
vs3 s3 0 2.5
vs4 s4 0 2.5
vs5 s5 0 2.5
vrefl vrefl 0 0

xdut s0 s1 s2 s3 s4 s5 vrefl 0 dac10_aux_r

.control
set num_threads=1
op

* write the leg currents, leg j weighing 2^j units of current
let current = vector(6)
let current[0] = -i(vs0)
let current[1] = -i(vs1)
let current[2] = -i(vs2)
let current[3] = -i(vs3)
let current[4] = -i(vs4)
let current[5] = -i(vs5)
let leg = vector(6)
setscale leg
wrdata aux_legs.txt current
rusage time
.endc

.end
