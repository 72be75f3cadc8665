* dac10 logic through d_cosim

.subckt dac10_logic d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 clk rst_n pd t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6
+ a0 a1 a2 a3 a4 a5 vccd vssa

.model logic_in adc_bridge(in_low=0.5 in_high=1.1)
.model logic_out dac_bridge(out_low=0 out_high={vccd} t_rise=0.2n t_fall=0.2n)
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/dac10_ctrl_cosim.vvp"]

* d_cosim takes each vector most significant bit first
ain [pd rst_n clk d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [qpd qrst qclk q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] logic_in
acontrol [qpd qrst qclk q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [qa5 qa4 qa3 qa2 qa1 qa0 qb6 qb5 qb4 qb3 qb2 qb1 qb0 qt7 qt6 qt5 qt4 qt3 qt2 qt1] control
aout [qa5 qa4 qa3 qa2 qa1 qa0 qb6 qb5 qb4 qb3 qb2 qb1 qb0 qt7 qt6 qt5 qt4 qt3 qt2 qt1]
+ [ua5 ua4 ua3 ua2 ua1 ua0 ub6 ub5 ub4 ub3 ub2 ub1 ub0 ut7 ut6 ut5 ut4 ut3 ut2 ut1] logic_out

* drive the outputs with the kit's buffers, as the register outputs will
xdrive_t1 ut1 vssa vssa vccd vccd t1 sky130_fd_sc_hd__buf_2
xdrive_t2 ut2 vssa vssa vccd vccd t2 sky130_fd_sc_hd__buf_2
xdrive_t3 ut3 vssa vssa vccd vccd t3 sky130_fd_sc_hd__buf_2
xdrive_t4 ut4 vssa vssa vccd vccd t4 sky130_fd_sc_hd__buf_2
xdrive_t5 ut5 vssa vssa vccd vccd t5 sky130_fd_sc_hd__buf_2
xdrive_t6 ut6 vssa vssa vccd vccd t6 sky130_fd_sc_hd__buf_2
xdrive_t7 ut7 vssa vssa vccd vccd t7 sky130_fd_sc_hd__buf_2
xdrive_b0 ub0 vssa vssa vccd vccd b0 sky130_fd_sc_hd__buf_2
xdrive_b1 ub1 vssa vssa vccd vccd b1 sky130_fd_sc_hd__buf_2
xdrive_b2 ub2 vssa vssa vccd vccd b2 sky130_fd_sc_hd__buf_2
xdrive_b3 ub3 vssa vssa vccd vccd b3 sky130_fd_sc_hd__buf_2
xdrive_b4 ub4 vssa vssa vccd vccd b4 sky130_fd_sc_hd__buf_2
xdrive_b5 ub5 vssa vssa vccd vccd b5 sky130_fd_sc_hd__buf_2
xdrive_b6 ub6 vssa vssa vccd vccd b6 sky130_fd_sc_hd__buf_2
xdrive_a0 ua0 vssa vssa vccd vccd a0 sky130_fd_sc_hd__buf_2
xdrive_a1 ua1 vssa vssa vccd vccd a1 sky130_fd_sc_hd__buf_2
xdrive_a2 ua2 vssa vssa vccd vccd a2 sky130_fd_sc_hd__buf_2
xdrive_a3 ua3 vssa vssa vccd vccd a3 sky130_fd_sc_hd__buf_2
xdrive_a4 ua4 vssa vssa vccd vccd a4 sky130_fd_sc_hd__buf_2
xdrive_a5 ua5 vssa vssa vccd vccd a5 sky130_fd_sc_hd__buf_2

.ends dac10_logic
