// dac10 real-number model

`timescale 1ns / 1ps

module dac10_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic [9:0] code,
  input  logic       compensate,
  output real        lout,
  output real        out,
  output real        out_final,
  output real        iref_h,
  output real        iref_l
);

  // Nodes of the network, N0 to N6 then LOUT, so series unit j joins node j to node j + 1
  localparam int LOUT = 7;
  localparam int LADDER_H = 8;
  localparam int LADDER_L = 9;
  localparam int STAR_H = 10;
  localparam int STAR_L = 11;
  localparam int NODES = 12;
  localparam int GROUND = -1;
  localparam int REFERENCE = -2;

  // Legs: ladder 0 to 6 binary, 7 to 13 thermometer 1 to 7, 14 the termination
  localparam int LADDER_LEGS = 15;
  localparam int TERMINATION = 14;
  localparam int AUX_LEGS = 6;
  localparam int SIZES = 8;
  localparam int SCALARS = 11;

  // Ladder units in order: the termination's two, two a binary leg, the seven series units, two a thermometer leg
  localparam int LADDER_UNITS = 37;
  localparam int FIRST_BINARY_UNIT = 2;
  localparam int FIRST_SERIES_UNIT = 16;
  localparam int FIRST_THERM_UNIT = 23;

  // Auxiliary units in order: leg 0's 32, then leg 1's 16, down to leg 5's one
  localparam int AUX_UNITS = 63;

  localparam real STEP_NS = 2.0;
  localparam real PI = 3.14159265358979;

  // Parameters from the bench's file
  real vref;
  real line_ohm;
  real rail_ohm;
  real load_ohm;
  real load_farad;
  real buffer_offset;
  real buffer_gain;
  real buffer_ugf;
  real slew_rise;
  real slew_fall;
  real wake_delay;
  real ladder_unit [LADDER_UNITS];
  real aux_unit [AUX_UNITS];
  real switch_up [SIZES];
  real switch_down [SIZES];

  // Legs, summed from their units
  real ladder_leg [LADDER_LEGS];
  int  leg_top [LADDER_LEGS];
  int  leg_size [LADDER_LEGS];
  real aux_leg [AUX_LEGS];

  // Nodal system and its solution
  real conductance [NODES][NODES];
  real injected [NODES];
  real voltage [NODES];

  logic [7:1] therm;
  logic [6:0] binary;
  logic [5:0] aux;
  int         parameter_file;
  int         revision;
  logic       awake;

  dac10_ctrl control (
    .clk(clk),
    .rst_n(rst_n),
    .pd(pd),
    .code(code),
    .therm(therm),
    .binary(binary),
    .aux(aux)
  );

  // Map units to a switch size index, 1 unit to 0 and 128 units to 7
  function automatic int size_index(input int units);
    for (int size = 0; size < SIZES; size++) if (units == (1 << size)) return size;
    return -1;
  endfunction

  // Read one block of parameters, ending with the line "end 0 0"
  task automatic read_parameters(output bit found);
    string         text;
    reg [8*24-1:0] name;
    int            index;
    real           value;
    int            fields;
    bit            seen_scalar [SCALARS];
    bit            seen_ladder [LADDER_UNITS];
    bit            seen_aux [AUX_UNITS];
    bit            seen_up [SIZES];
    bit            seen_down [SIZES];
    int            lines;
    found = 0;
    lines = 0;

    // Clear the record of values seen
    foreach (seen_scalar[i]) seen_scalar[i] = 0;
    foreach (seen_ladder[i]) seen_ladder[i] = 0;
    foreach (seen_aux[i]) seen_aux[i] = 0;
    foreach (seen_up[i]) seen_up[i] = 0;
    foreach (seen_down[i]) seen_down[i] = 0;

    forever begin
      if ($fgets(text, parameter_file) == 0) begin
        if (lines == 0) return;
        $fatal(1, "dac10_model: a parameter block ends without 'end 0 0'");
      end

      // Skip comment and blank lines
      fields = $sscanf(text, "%s %d %f", name, index, value);
      if (text.substr(0, 0) == "*" || fields <= 0) continue;
      if (fields != 3 || $isunknown(index))
        $fatal(1, "dac10_model: '%0s' is not 'name index value'", text);
      lines++;
      if (name == "end") break;
      if (name != "buffer_offset" && value <= 0.0)
        $fatal(1, "dac10_model: %0s %0d is %g, not a positive value", name, index, value);

      // Store each value once, by name and index
      case (name)
        "vref":          begin vref = value;          seen_scalar[0] = 1; end
        "line_ohm":      begin line_ohm = value;      seen_scalar[1] = 1; end
        "rail_ohm":      begin rail_ohm = value;      seen_scalar[2] = 1; end
        "load_ohm":      begin load_ohm = value;      seen_scalar[3] = 1; end
        "load_farad":    begin load_farad = value;    seen_scalar[4] = 1; end
        "buffer_offset": begin buffer_offset = value; seen_scalar[5] = 1; end
        "buffer_gain":   begin buffer_gain = value;   seen_scalar[6] = 1; end
        "buffer_ugf":    begin buffer_ugf = value;    seen_scalar[7] = 1; end
        "slew_rise":     begin slew_rise = value;     seen_scalar[8] = 1; end
        "slew_fall":     begin slew_fall = value;     seen_scalar[9] = 1; end
        "wake_delay":    begin wake_delay = value;    seen_scalar[10] = 1; end
        "ladder_unit": begin
          if (index < 0 || index >= LADDER_UNITS) $fatal(1, "dac10_model: no ladder unit %0d", index);
          ladder_unit[index] = value;
          seen_ladder[index] = 1;
        end
        "aux_unit": begin
          if (index < 0 || index >= AUX_UNITS) $fatal(1, "dac10_model: no auxiliary unit %0d", index);
          aux_unit[index] = value;
          seen_aux[index] = 1;
        end
        "switch_up", "switch_down": begin
          if (size_index(index) < 0) $fatal(1, "dac10_model: no switch of %0d units", index);
          if (name == "switch_up") begin
            switch_up[size_index(index)] = value;
            seen_up[size_index(index)] = 1;
          end else begin
            switch_down[size_index(index)] = value;
            seen_down[size_index(index)] = 1;
          end
        end
        default: $fatal(1, "dac10_model: unknown parameter %0s", name);
      endcase
    end

    // Refuse a block with any value missing
    foreach (seen_scalar[i]) if (!seen_scalar[i]) $fatal(1, "dac10_model: scalar parameter %0d is missing", i);
    foreach (seen_ladder[i]) if (!seen_ladder[i]) $fatal(1, "dac10_model: ladder unit %0d is missing", i);
    foreach (seen_aux[i]) if (!seen_aux[i]) $fatal(1, "dac10_model: auxiliary unit %0d is missing", i);
    foreach (seen_up[i]) if (!seen_up[i]) $fatal(1, "dac10_model: up resistance of %0d units is missing", 1 << i);
    foreach (seen_down[i]) if (!seen_down[i]) $fatal(1, "dac10_model: down resistance of %0d units is missing", 1 << i);
    found = 1;
    arrange_legs();
    revision++;
  endtask

  // Stamp a resistor between two nodes, either of which may be ground or the reference
  task automatic connect(input int a, input int b, input real ohms);
    real g;
    g = 1.0 / ohms;
    if (a >= 0) conductance[a][a] += g;
    if (b >= 0) conductance[b][b] += g;
    if (a >= 0 && b >= 0) begin
      conductance[a][b] -= g;
      conductance[b][a] -= g;
    end
    if (a >= 0 && b == REFERENCE) injected[a] += g * vref;
    if (b >= 0 && a == REFERENCE) injected[b] += g * vref;
  endtask

  // Sum each leg's units once a parameter block, with the leg's top node and switch size
  task automatic arrange_legs();
    int first;
    for (int k = 0; k < LADDER_LEGS; k++) begin
      if (k < 7) begin
        leg_top[k] = k;
        leg_size[k] = k;
        first = FIRST_BINARY_UNIT + 2 * k;
      end else if (k < TERMINATION) begin
        leg_top[k] = LOUT;
        leg_size[k] = 7;
        first = FIRST_THERM_UNIT + 2 * (k - 7);
      end else begin
        leg_top[k] = 0;
        leg_size[k] = 0;
        first = 0;
      end
      ladder_leg[k] = ladder_unit[first] + ladder_unit[first + 1];
    end
    for (int j = 0; j < AUX_LEGS; j++) begin
      first = AUX_UNITS + 1 - (1 << (6 - j));
      aux_leg[j] = 0.0;
      for (int unit = first; unit < first + (1 << (5 - j)); unit++) aux_leg[j] += aux_unit[unit];
    end
  endtask

  // Up or down state of ladder leg k from the registers; PD forces every leg down
  function automatic bit ladder_up(input int k);
    if (pd || k == TERMINATION) return 0;
    if (k < 7) return binary[k];
    return therm[k - 6];
  endfunction

  function automatic bit aux_up(input int j);
    return !pd && compensate && aux[j];
  endfunction

  // Build the node equations, with the legs in the masks left open as in a break-before-make
  task automatic build_network(input logic [LADDER_LEGS-1:0] ladder_open, input logic [AUX_LEGS-1:0] aux_open);
    for (int row = 0; row < NODES; row++) begin
      injected[row] = 0.0;
      for (int column = 0; column < NODES; column++) conductance[row][column] = 0.0;
    end

    // Shared reference lines and the ladder-only rails
    connect(REFERENCE, STAR_H, line_ohm);
    connect(STAR_L, GROUND, line_ohm);
    connect(STAR_H, LADDER_H, rail_ohm);
    connect(STAR_L, LADDER_L, rail_ohm);

    // Series units between the binary nodes, and from N6 to LOUT
    for (int j = 0; j < 7; j++) connect(j, j + 1, ladder_unit[FIRST_SERIES_UNIT + j]);

    // Ladder legs, two units and a switch each
    for (int k = 0; k < LADDER_LEGS; k++) begin
      if (ladder_open[k]) continue;
      if (ladder_up(k)) connect(leg_top[k], LADDER_H, ladder_leg[k] + switch_up[leg_size[k]]);
      else connect(leg_top[k], LADDER_L, ladder_leg[k] + switch_down[leg_size[k]]);
    end

    // Auxiliary legs on the star points, 2^(5-j) units from switch j to VREFL
    for (int j = 0; j < AUX_LEGS; j++) begin
      if (aux_open[j] || !aux_up(j)) continue;
      connect(STAR_H, STAR_L, aux_leg[j] + switch_up[j + 1]);
    end
  endtask

  // Solve the node equations by Gaussian elimination, which needs no pivoting
  // because a nodal matrix is symmetric and diagonally dominant
  task automatic eliminate();
    real factor;
    for (int pivot = 0; pivot < NODES; pivot++) begin
      for (int row = pivot + 1; row < NODES; row++) begin
        if (conductance[row][pivot] == 0.0) continue;
        factor = conductance[row][pivot] / conductance[pivot][pivot];
        for (int column = pivot; column < NODES; column++) conductance[row][column] -= factor * conductance[pivot][column];
        injected[row] -= factor * injected[pivot];
      end
    end
    for (int row = NODES - 1; row >= 0; row--) begin
      voltage[row] = injected[row];
      for (int column = row + 1; column < NODES; column++) voltage[row] -= conductance[row][column] * voltage[column];
      voltage[row] /= conductance[row][row];
    end
  endtask

  // VREFH line current with some legs open, for break-before-make
  task automatic line_current_open(input logic [LADDER_LEGS-1:0] ladder_open, input logic [AUX_LEGS-1:0] aux_open,
                                   output real current);
    build_network(ladder_open, aux_open);
    eliminate();
    current = (vref - voltage[STAR_H]) / line_ohm;
  endtask

  // Open the parameter file that the bench wrote
  initial begin
    string path;
    bit    found;
    revision = 0;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "dac10_model: no +parameters=FILE");
    parameter_file = $fopen(path, "r");
    if (parameter_file == 0) $fatal(1, "dac10_model: cannot open %0s", path);
    read_parameters(found);
    if (!found) $fatal(1, "dac10_model: %0s holds no parameters", path);
  end

  // Solve the network whenever a switch or a parameter changes
  always @(therm, binary, aux, pd, compensate, revision) begin
    if (revision > 0) begin
      build_network('0, '0);
      eliminate();
      lout = voltage[LOUT];
      iref_h = (vref - voltage[STAR_H]) / line_ohm;
      iref_l = voltage[STAR_L] / line_ohm;
      out_final = buffer_offset + buffer_gain * lout;
    end
  end

  // Wake the buffer a measured delay after power-up or the fall of PD; PD turns it off at once
  initial awake = 0;

  always begin : wake
    wait (revision > 0 && pd === 1'b0 && !awake);
    #(wake_delay * 1e9);
    awake = 1;
  end

  always @(posedge pd) begin
    disable wake;
    awake = 0;
  end

  // Follow the final value at the slew limit far from it, and with the loop's time constant near it.
  // Off, the output is high impedance and its load discharges it.
  initial out = 0.0;

  always begin
    real error;
    real rate;
    real step;
    #(STEP_NS);
    step = STEP_NS * 1e-9;
    if (awake && revision > 0) begin
      error = out_final - out;
      rate = 2.0 * PI * buffer_ugf * error;
      if (rate > slew_rise) out = out + slew_rise * step;
      else if (rate < -slew_fall) out = out - slew_fall * step;
      else out = out_final - error * $exp(-2.0 * PI * buffer_ugf * step);
    end else if (revision > 0) begin
      out = out * $exp(-step / (load_ohm * load_farad));
    end
  end

endmodule
