* dac10 macro

.subckt dac10 out vrefh vrefl d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 clk rst_n pd vccd vdda vssa params: rail=200

* control logic, from the netlist that the deck includes
xlogic d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 clk rst_n pd t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6
+ a0 a1 a2 a3 a4 a5 vccd vssa dac10_logic

* analog core
xcore out vrefh vrefl pd t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6 a0 a1 a2 a3 a4 a5 vccd vdda vssa dac10_core rail={rail}

.ends dac10
