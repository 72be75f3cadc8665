// dac10 auxiliary code table
`timescale 1ns / 1ps

module dac10_ctrl_table;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [9:0] code = '0;
  logic [7:1] therm;
  logic [6:0] binary;
  logic [5:0] aux;

  dac10_ctrl dut (.clk(clk), .rst_n(rst_n), .pd(1'b0), .code(code), .therm(therm), .binary(binary), .aux(aux));

  always #25 clk = ~clk;

  // Print each code and the auxiliary code registered with it
  initial begin
    repeat (2) @(posedge clk);
    #5 rst_n = 1'b1;
    for (int value = 0; value < 1024; value++) begin
      code = 10'(value);
      @(posedge clk);
      #5 $display("%0d %0d", value, aux);
    end
    $finish;
  end

endmodule
