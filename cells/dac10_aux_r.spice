* dac10 auxiliary resistor array

.subckt dac10_aux_r s0 s1 s2 s3 s4 s5 vrefl vssa

* leg 5, 1 unit to vrefl
XR5_1 s5 vrefl vssa sky130_fd_pr__res_high_po_1p41 l=172.5 $ 40 kohm unit, 1.41 um wide to match to 0.13%

* leg 4, 2 units to vrefl
XR4_1 s4 a4_1 vssa sky130_fd_pr__res_high_po_1p41 l=172.5 $ units in series keep the binary ratio exact
XR4_2 a4_1 vrefl vssa sky130_fd_pr__res_high_po_1p41 l=172.5

* leg 3, 4 units to vrefl
XR3_1 s3 a3_1 vssa sky130_fd_pr__res_high_po_1p41 l=172.5 $ units in series keep the binary ratio exact
XR3_2 a3_1 a3_2 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR3_3 a3_2 a3_3 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR3_4 a3_3 vrefl vssa sky130_fd_pr__res_high_po_1p41 l=172.5

* leg 2, 8 units to vrefl
XR2_1 s2 a2_1 vssa sky130_fd_pr__res_high_po_1p41 l=172.5 $ units in series keep the binary ratio exact
XR2_2 a2_1 a2_2 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR2_3 a2_2 a2_3 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR2_4 a2_3 a2_4 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR2_5 a2_4 a2_5 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR2_6 a2_5 a2_6 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR2_7 a2_6 a2_7 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR2_8 a2_7 vrefl vssa sky130_fd_pr__res_high_po_1p41 l=172.5

* leg 1, 16 units to vrefl
XR1_1 s1 a1_1 vssa sky130_fd_pr__res_high_po_1p41 l=172.5 $ units in series keep the binary ratio exact
XR1_2 a1_1 a1_2 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR1_3 a1_2 a1_3 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR1_4 a1_3 a1_4 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR1_5 a1_4 a1_5 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR1_6 a1_5 a1_6 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR1_7 a1_6 a1_7 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR1_8 a1_7 a1_8 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR1_9 a1_8 a1_9 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR1_10 a1_9 a1_10 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR1_11 a1_10 a1_11 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR1_12 a1_11 a1_12 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR1_13 a1_12 a1_13 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR1_14 a1_13 a1_14 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR1_15 a1_14 a1_15 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR1_16 a1_15 vrefl vssa sky130_fd_pr__res_high_po_1p41 l=172.5

* leg 0, 32 units to vrefl
XR0_1 s0 a0_1 vssa sky130_fd_pr__res_high_po_1p41 l=172.5 $ units in series keep the binary ratio exact
XR0_2 a0_1 a0_2 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_3 a0_2 a0_3 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_4 a0_3 a0_4 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_5 a0_4 a0_5 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_6 a0_5 a0_6 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_7 a0_6 a0_7 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_8 a0_7 a0_8 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_9 a0_8 a0_9 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_10 a0_9 a0_10 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_11 a0_10 a0_11 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_12 a0_11 a0_12 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_13 a0_12 a0_13 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_14 a0_13 a0_14 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_15 a0_14 a0_15 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_16 a0_15 a0_16 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_17 a0_16 a0_17 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_18 a0_17 a0_18 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_19 a0_18 a0_19 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_20 a0_19 a0_20 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_21 a0_20 a0_21 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_22 a0_21 a0_22 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_23 a0_22 a0_23 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_24 a0_23 a0_24 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_25 a0_24 a0_25 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_26 a0_25 a0_26 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_27 a0_26 a0_27 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_28 a0_27 a0_28 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_29 a0_28 a0_29 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_30 a0_29 a0_30 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_31 a0_30 a0_31 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XR0_32 a0_31 vrefl vssa sky130_fd_pr__res_high_po_1p41 l=172.5

.ends dac10_aux_r
