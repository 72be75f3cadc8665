// dac10 control logic reset test
`timescale 1ns / 1ps

module dac10_ctrl_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic [9:0] code = 'x;
  logic [7:1] therm;
  logic [6:0] binary;
  logic [5:0] aux;

  // Code 0 with its auxiliary code, so the reference lines carry their constant load from reset on
  localparam logic [19:0] RESET_OUTPUTS = {6'd57, 7'd0, 7'd0};

  int unknowns = 0;
  int failures = 0;

  dac10_ctrl dut (.clk(clk), .rst_n(rst_n), .pd(pd), .code(code), .therm(therm), .binary(binary), .aux(aux));

  always #25 clk = ~clk;

  task automatic expect_known(input string where, input logic [19:0] expected);
    logic [19:0] outputs;
    outputs = {aux, binary, therm};
    for (int i = 0; i < 20; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
    if (outputs !== expected) begin
      failures++;
      $display("FAIL %s: outputs %b, expected %b", where, outputs, expected);
    end else begin
      $display("reset_tb: %s ok", where);
    end
  endtask

  initial begin
    // Hold reset with an unknown code and the clock running
    repeat (3) @(posedge clk);
    #5 expect_known("in reset with an unknown code", RESET_OUTPUTS);

    // Release reset and load code 512
    code = 10'd512;
    #5 rst_n = 1'b1;
    @(posedge clk);
    #5 expect_known("after the first edge", {6'd25, 7'd0, 7'b0001111});

    // Reset again while powered down
    pd = 1'b1;
    #5 rst_n = 1'b0;
    #5 expect_known("in reset while powered down", RESET_OUTPUTS);
    #5 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #5 expect_known("powered down after reset", RESET_OUTPUTS);

    $display("unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
