* dac10 switched arrays and shifters

.subckt dac10_array lout pd5 pd5b vrefh vrefl pd t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6
+ a0 a1 a2 a3 a4 a5 vccd vdda vssa params: rail=200

* supply-good detectors and their lines to every switch and shifter
xhold hold vccd_good vccd_bad vccd vdda vssa dac10_hold
cwire_hold hold vssa 100f
cwire_vccd_good vccd_good vssa 100f
cwire_vccd_bad vccd_bad vssa 100f

* power-down shifter
xls_pd pd pd5 pd5b vccd_good vccd_bad vccd vdda vssa dac10_ls
cwire_pd5 pd5 vssa 300f
cwire_pd5b pd5b vssa 300f

* code shifters
xls_t1 t1 t1h t1hb vccd_good vccd_bad vccd vdda vssa dac10_ls
xls_t2 t2 t2h t2hb vccd_good vccd_bad vccd vdda vssa dac10_ls
xls_t3 t3 t3h t3hb vccd_good vccd_bad vccd vdda vssa dac10_ls
xls_t4 t4 t4h t4hb vccd_good vccd_bad vccd vdda vssa dac10_ls
xls_t5 t5 t5h t5hb vccd_good vccd_bad vccd vdda vssa dac10_ls
xls_t6 t6 t6h t6hb vccd_good vccd_bad vccd vdda vssa dac10_ls
xls_t7 t7 t7h t7hb vccd_good vccd_bad vccd vdda vssa dac10_ls
xls_b0 b0 b0h b0hb vccd_good vccd_bad vccd vdda vssa dac10_ls
xls_b1 b1 b1h b1hb vccd_good vccd_bad vccd vdda vssa dac10_ls
xls_b2 b2 b2h b2hb vccd_good vccd_bad vccd vdda vssa dac10_ls
xls_b3 b3 b3h b3hb vccd_good vccd_bad vccd vdda vssa dac10_ls
xls_b4 b4 b4h b4hb vccd_good vccd_bad vccd vdda vssa dac10_ls
xls_b5 b5 b5h b5hb vccd_good vccd_bad vccd vdda vssa dac10_ls
xls_b6 b6 b6h b6hb vccd_good vccd_bad vccd vdda vssa dac10_ls
xls_a0 a0 a0h a0hb vccd_good vccd_bad vccd vdda vssa dac10_ls
xls_a1 a1 a1h a1hb vccd_good vccd_bad vccd vdda vssa dac10_ls
xls_a2 a2 a2h a2hb vccd_good vccd_bad vccd vdda vssa dac10_ls
xls_a3 a3 a3h a3hb vccd_good vccd_bad vccd vdda vssa dac10_ls
xls_a4 a4 a4h a4hb vccd_good vccd_bad vccd vdda vssa dac10_ls
xls_a5 a5 a5h a5hb vccd_good vccd_bad vccd vdda vssa dac10_ls

* estimated wire load of the code nets
cwire_t1h t1h vssa 15f
cwire_t1hb t1hb vssa 15f
cwire_t2h t2h vssa 15f
cwire_t2hb t2hb vssa 15f
cwire_t3h t3h vssa 15f
cwire_t3hb t3hb vssa 15f
cwire_t4h t4h vssa 15f
cwire_t4hb t4hb vssa 15f
cwire_t5h t5h vssa 15f
cwire_t5hb t5hb vssa 15f
cwire_t6h t6h vssa 15f
cwire_t6hb t6hb vssa 15f
cwire_t7h t7h vssa 15f
cwire_t7hb t7hb vssa 15f
cwire_b0h b0h vssa 15f
cwire_b0hb b0hb vssa 15f
cwire_b1h b1h vssa 15f
cwire_b1hb b1hb vssa 15f
cwire_b2h b2h vssa 15f
cwire_b2hb b2hb vssa 15f
cwire_b3h b3h vssa 15f
cwire_b3hb b3hb vssa 15f
cwire_b4h b4h vssa 15f
cwire_b4hb b4hb vssa 15f
cwire_b5h b5h vssa 15f
cwire_b5hb b5hb vssa 15f
cwire_b6h b6h vssa 15f
cwire_b6hb b6hb vssa 15f
cwire_a0h a0h vssa 15f
cwire_a0hb a0hb vssa 15f
cwire_a1h a1h vssa 15f
cwire_a1hb a1hb vssa 15f
cwire_a2h a2h vssa 15f
cwire_a2hb a2hb vssa 15f
cwire_a3h a3h vssa 15f
cwire_a3hb a3hb vssa 15f
cwire_a4h a4h vssa 15f
cwire_a4hb a4hb vssa 15f
cwire_a5h a5h vssa 15f
cwire_a5hb a5hb vssa 15f

* ladder-only rails from the star points, under 3 ohm each
rrail_h vrefh ladder_vrefh sky130_fd_pr__res_generic_m3 w=4 l={rail} $ 2.3 ohm at 200 um, the distance from the pins to the switch row
rrail_l vrefl ladder_vrefl sky130_fd_pr__res_generic_m3 w=4 l={rail}

* ladder
xladder lout t1h t1hb t2h t2hb t3h t3hb t4h t4hb t5h t5hb t6h t6hb t7h t7hb
+ b0h b0hb b1h b1hb b2h b2hb b3h b3hb b4h b4hb b5h b5hb b6h b6hb pd5 pd5b hold ladder_vrefh ladder_vrefl vdda vssa dac10_ladder

* compensation DAC on the star points
xauxdac a0h a0hb a1h a1hb a2h a2hb a3h a3hb a4h a4hb a5h a5hb pd5 pd5b hold vrefh vrefl vdda vssa dac10_auxdac

.ends dac10_array
