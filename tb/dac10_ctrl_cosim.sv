// dac10 control logic for d_cosim
`timescale 1ns / 1ps

// Keep one input vector and one output vector, because vlnggen reorders separate ports
module dac10_ctrl_cosim (
  input  logic [12:0] pins_in,
  output logic [19:0] pins_out
);

  dac10_ctrl ctrl (
    .clk   (pins_in[10]),
    .rst_n (pins_in[11]),
    .pd    (pins_in[12]),
    .code  (pins_in[9:0]),
    .therm (pins_out[6:0]),
    .binary(pins_out[13:7]),
    .aux   (pins_out[19:14])
  );

endmodule
