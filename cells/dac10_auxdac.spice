* dac10 auxiliary compensation DAC

.subckt dac10_auxdac a0 a0b a1 a1b a2 a2b a3 a3b a4 a4b a5 a5b pd pdb hold vrefh vrefl vdda vssa

* resistor array
xarray s0 s1 s2 s3 s4 s5 vrefl vssa dac10_aux_r

* leg switches, scaled so each is the same share of its leg
xa0 a0 a0b pd pdb hold s0 vrefh vrefl vdda vssa dac10_switch units=2
xa1 a1 a1b pd pdb hold s1 vrefh vrefl vdda vssa dac10_switch units=4
xa2 a2 a2b pd pdb hold s2 vrefh vrefl vdda vssa dac10_switch units=8
xa3 a3 a3b pd pdb hold s3 vrefh vrefl vdda vssa dac10_switch units=16
xa4 a4 a4b pd pdb hold s4 vrefh vrefl vdda vssa dac10_switch units=32
xa5 a5 a5b pd pdb hold s5 vrefh vrefl vdda vssa dac10_switch units=64

.ends dac10_auxdac
