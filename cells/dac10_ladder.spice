* dac10 segmented ladder

.subckt dac10_ladder lout t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b
+ b0 b0b b1 b1b b2 b2b b3 b3b b4 b4b b5 b5b b6 b6b pd pdb hold vrefh vrefl vdda vssa

* resistor array
xarray lout s0 s1 s2 s3 s4 s5 s6 st1 st2 st3 st4 st5 st6 st7 sterm vssa dac10_ladder_r

* thermometer switches, twice bit 6 because the binary section adds only half of bit 6's resistance
xt1 t1 t1b pd pdb hold st1 vrefh vrefl vdda vssa dac10_switch units=128
xt2 t2 t2b pd pdb hold st2 vrefh vrefl vdda vssa dac10_switch units=128
xt3 t3 t3b pd pdb hold st3 vrefh vrefl vdda vssa dac10_switch units=128
xt4 t4 t4b pd pdb hold st4 vrefh vrefl vdda vssa dac10_switch units=128
xt5 t5 t5b pd pdb hold st5 vrefh vrefl vdda vssa dac10_switch units=128
xt6 t6 t6b pd pdb hold st6 vrefh vrefl vdda vssa dac10_switch units=128
xt7 t7 t7b pd pdb hold st7 vrefh vrefl vdda vssa dac10_switch units=128

* binary switches, scaled with their leg current
xb0 b0 b0b pd pdb hold s0 vrefh vrefl vdda vssa dac10_switch units=1
xb1 b1 b1b pd pdb hold s1 vrefh vrefl vdda vssa dac10_switch units=2
xb2 b2 b2b pd pdb hold s2 vrefh vrefl vdda vssa dac10_switch units=4
xb3 b3 b3b pd pdb hold s3 vrefh vrefl vdda vssa dac10_switch units=8
xb4 b4 b4b pd pdb hold s4 vrefh vrefl vdda vssa dac10_switch units=16
xb5 b5 b5b pd pdb hold s5 vrefh vrefl vdda vssa dac10_switch units=32
xb6 b6 b6b pd pdb hold s6 vrefh vrefl vdda vssa dac10_switch units=64

* termination, a copy of bit 0 held down
xterm vssa vdda pd pdb hold sterm vrefh vrefl vdda vssa dac10_switch units=1

* estimated wire load of LOUT outside the array, whose own wiring is extracted
cwire_lout lout vssa 70f $ about 300 um of met2 to the buffer input

.ends dac10_ladder
