// dac10 control logic

module dac10_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic [9:0] code,
  output logic [7:1] therm,
  output logic [6:0] binary,
  output logic [5:0] aux
);

  // Constant load that the ladder and the auxiliary DAC share, in VREFH/R
  localparam real LOAD = 1.771;

  // The ladder current is exact with 18 fractional bits. The constant gets 24, so rounding it moves no code.
  localparam int LADDER_FRACTION = 18;
  localparam int LOAD_FRACTION = 24;
  localparam int LOAD_FIXED = $rtoi(LOAD * (2.0 ** LOAD_FRACTION) + 0.5);
  localparam int STEP_SHIFT = LOAD_FRACTION - 5;

  // Code 0 draws no ladder current, so reset loads the whole constant load into the auxiliary DAC
  localparam logic [5:0] AUX_RESET = 6'((LOAD_FIXED + (1 << (STEP_SHIFT - 1))) >>> STEP_SHIFT);

  // Own term of binary leg j with every other leg down
  function automatic int lsb_weight(input int j);
    return ((1 << LADDER_FRACTION) + 5 * (1 << (2 * j))) / 3;
  endfunction

  // Coupling of binary leg j to the legs below it, per unit of their code
  function automatic int lsb_coupling(input int j);
    return ((1 << (LADDER_FRACTION - j)) - 5 * (1 << (j + 1))) / 3;
  endfunction

  logic       clock_gated;
  logic       running;
  logic [2:0] segment;
  logic [6:0] lower;
  logic [7:1] therm_next;
  logic [5:0] aux_next;
  int         ladder_current;
  int         lsb_term;
  int         msb_term;
  int         cross_term;

  assign segment = code[9:7];
  assign lower   = code[6:0];
  assign running = ~pd;

  // Stop the clock in power-down, so the registers hold the code
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.GCLK(clock_gated), .GATE(running), .CLK(clk));

  // Decode the thermometer segment
  always_comb begin
    for (int i = 1; i <= 7; i++) therm_next[i] = (segment >= i);
  end

  // Sum the ladder's reference current
  always_comb begin
    lsb_term = 0;
    for (int j = 0; j < 7; j++) begin
      if (lower[j]) lsb_term += lsb_weight(j) - lsb_coupling(j) * int'(lower & 7'((1 << j) - 1));
    end
    msb_term       = int'(segment) * (8 - int'(segment)) << (LADDER_FRACTION - 4);
    cross_term     = int'(segment) * int'(lower) << (LADDER_FRACTION - 10);
    ladder_current = lsb_term + msb_term - cross_term;
  end

  // Round the complement to the auxiliary step of 1/32
  assign aux_next = 6'((LOAD_FIXED - (ladder_current << (LOAD_FRACTION - LADDER_FRACTION)) + (1 << (STEP_SHIFT - 1))) >>> STEP_SHIFT);

  // Load the ladder and the auxiliary code on the same edge
  always_ff @(posedge clock_gated or negedge rst_n) begin
    if (!rst_n) begin
      therm  <= '0;
      binary <= '0;
      aux    <= AUX_RESET;
    end else begin
      therm  <= therm_next;
      binary <= lower;
      aux    <= aux_next;
    end
  end

endmodule
