* dac10 ladder resistor array

.subckt dac10_ladder_r lout s0 s1 s2 s3 s4 s5 s6 t1 t2 t3 t4 t5 t6 t7 sterm vssa

* termination, 2R from N0 to its switch
XRT_1 n0 term_mid vssa sky130_fd_pr__res_high_po_1p41 l=172.5 $ 40 kohm unit, 1.41 um wide to match to 0.13%
XRT_2 term_mid sterm vssa sky130_fd_pr__res_high_po_1p41 l=172.5

* binary legs, 2R from each node to its switch
XRB0_1 n0 b0_mid vssa sky130_fd_pr__res_high_po_1p41 l=172.5 $ 2R as two units in series, never one wide unit
XRB0_2 b0_mid s0 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRB1_1 n1 b1_mid vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRB1_2 b1_mid s1 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRB2_1 n2 b2_mid vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRB2_2 b2_mid s2 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRB3_1 n3 b3_mid vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRB3_2 b3_mid s3 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRB4_1 n4 b4_mid vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRB4_2 b4_mid s4 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRB5_1 n5 b5_mid vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRB5_2 b5_mid s5 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRB6_1 n6 b6_mid vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRB6_2 b6_mid s6 vssa sky130_fd_pr__res_high_po_1p41 l=172.5

* series R between nodes, and from N6 to LOUT
XRS0 n0 n1 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRS1 n1 n2 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRS2 n2 n3 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRS3 n3 n4 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRS4 n4 n5 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRS5 n5 n6 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRS6 n6 lout vssa sky130_fd_pr__res_high_po_1p41 l=172.5 $ makes the binary section a 2R source from LOUT

* thermometer legs, 2R from LOUT to each switch
XRM1_1 lout m1_mid vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRM1_2 m1_mid t1 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRM2_1 lout m2_mid vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRM2_2 m2_mid t2 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRM3_1 lout m3_mid vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRM3_2 m3_mid t3 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRM4_1 lout m4_mid vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRM4_2 m4_mid t4 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRM5_1 lout m5_mid vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRM5_2 m5_mid t5 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRM6_1 lout m6_mid vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRM6_2 m6_mid t6 vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRM7_1 lout m7_mid vssa sky130_fd_pr__res_high_po_1p41 l=172.5
XRM7_2 m7_mid t7 vssa sky130_fd_pr__res_high_po_1p41 l=172.5

.ends dac10_ladder_r
