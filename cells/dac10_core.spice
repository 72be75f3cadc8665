* dac10 analog core

.subckt dac10_core out vrefh vrefl pd t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6
+ a0 a1 a2 a3 a4 a5 vccd vdda vssa params: rail=200

* arrays, switches and shifters
xarray lout pd5 pd5b vrefh vrefl pd t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6
+ a0 a1 a2 a3 a4 a5 vccd vdda vssa dac10_array rail={rail}

* bias and buffer
xbias ibias pd5 pd5b vdda vssa dac10_bias
xbuffer lout out out ibias pd5 pd5b vdda vssa dac10_buffer
cwire_ibias ibias vssa 50f
cwire_out out vssa 100f

.ends dac10_core
