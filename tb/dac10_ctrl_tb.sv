// dac10 control logic testbench
`timescale 1ns / 1ps

module dac10_ctrl_tb;

  localparam real LOAD = 1.771;
  localparam int NODES = 8;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic [9:0] code = '0;
  logic [7:1] therm;
  logic [6:0] binary;
  logic [5:0] aux;

  int  failures = 0;
  real tie_distance = 1.0;

  dac10_ctrl dut (.clk(clk), .rst_n(rst_n), .pd(pd), .code(code), .therm(therm), .binary(binary), .aux(aux));

  always #25 clk = ~clk;

  // Solve the ideal ladder with VREFH = 1, VREFL = 0 and R = 1, and return the current from VREFH.
  // Nodes 0 to 6 are the binary section, node 7 is LOUT.
  function automatic real ladder_current(input int value);
    real conductance[NODES][NODES];
    real drive[NODES];
    real voltage[NODES];
    real factor, current;
    int  segment, lower;

    segment = value >> 7;
    lower = value & 127;
    for (int row = 0; row < NODES; row++) begin
      drive[row] = 0.0;
      for (int column = 0; column < NODES; column++) conductance[row][column] = 0.0;
    end

    // Stamp the termination and the binary legs, each 2R to its rail
    conductance[0][0] += 0.5;
    for (int node = 0; node < 7; node++) begin
      conductance[node][node] += 0.5;
      drive[node] += 0.5 * ((lower >> node) & 1);
    end

    // Stamp the series resistors, N0 to N6 and N6 to LOUT
    for (int node = 0; node < 7; node++) begin
      conductance[node][node] += 1.0;
      conductance[node + 1][node + 1] += 1.0;
      conductance[node][node + 1] -= 1.0;
      conductance[node + 1][node] -= 1.0;
    end

    // Stamp the seven thermometer legs on LOUT
    for (int leg = 1; leg <= 7; leg++) begin
      conductance[7][7] += 0.5;
      if (leg <= segment) drive[7] += 0.5;
    end

    // Eliminate forward and substitute back
    for (int pivot = 0; pivot < NODES; pivot++) begin
      for (int row = pivot + 1; row < NODES; row++) begin
        factor = conductance[row][pivot] / conductance[pivot][pivot];
        for (int column = pivot; column < NODES; column++) conductance[row][column] -= factor * conductance[pivot][column];
        drive[row] -= factor * drive[pivot];
      end
    end
    for (int row = NODES - 1; row >= 0; row--) begin
      voltage[row] = drive[row];
      for (int column = row + 1; column < NODES; column++) voltage[row] -= conductance[row][column] * voltage[column];
      voltage[row] /= conductance[row][row];
    end

    // Add the current of every leg that is up
    current = 0.0;
    for (int node = 0; node < 7; node++) if ((lower >> node) & 1) current += 0.5 * (1.0 - voltage[node]);
    current += segment * 0.5 * (1.0 - voltage[7]);
    return current;
  endfunction

  task automatic load(input int value);
    code = 10'(value);
    @(posedge clk);
    #5;
  endtask

  task automatic check(input int value, input string where);
    real scaled, distance;
    int  expected;
    logic [7:1] therm_expected;

    scaled = 32.0 * (LOAD - ladder_current(value));
    expected = $rtoi(scaled + 0.5);
    distance = scaled - $floor(scaled) - 0.5;
    if (distance < 0.0) distance = -distance;
    if (distance < tie_distance) tie_distance = distance;
    for (int i = 1; i <= 7; i++) therm_expected[i] = ((value >> 7) >= i);

    if (aux !== 6'(expected) || binary !== 7'(value & 127) || therm !== therm_expected) begin
      failures++;
      if (failures <= 10)
        $display("FAIL %s code %0d: aux %0d expected %0d, therm %b binary %0d", where, value, aux, expected, therm, binary);
    end
  endtask

  initial begin
    $display("dac10_ctrl_tb: reset");
    repeat (2) @(posedge clk);
    #5 rst_n = 1'b1;

    // Check every code against the nodal solution
    $display("dac10_ctrl_tb: sweeping 1024 codes");
    for (int value = 0; value < 1024; value++) begin
      load(value);
      check(value, "sweep");
    end

    // Hold the outputs while powered down
    $display("dac10_ctrl_tb: power-down hold");
    load(469);
    pd = 1'b1;
    code = 10'd555;
    repeat (3) @(posedge clk);
    #5 check(469, "power-down");
    pd = 1'b0;
    load(555);
    check(555, "wake");

    $display("tie_distance = %.6f", tie_distance);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
