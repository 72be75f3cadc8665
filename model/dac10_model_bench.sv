// dac10 model runs

`timescale 1ns / 1ps

module dac10_model_bench;

  localparam int CODES = 1024;

  logic       clk = 0;
  logic       rst_n = 0;
  logic       pd = 0;
  logic [9:0] code = '0;
  logic       compensate = 1;
  real        lout;
  real        out;
  real        out_final;
  real        iref_h;
  real        iref_l;
  string      mode;
  string      result;
  int         file;
  real        half_period = 25.0;

  dac10_model model (
    .clk(clk),
    .rst_n(rst_n),
    .pd(pd),
    .code(code),
    .compensate(compensate),
    .lout(lout),
    .out(out),
    .out_final(out_final),
    .iref_h(iref_h),
    .iref_l(iref_l)
  );

  always #(half_period) clk = ~clk;

  // Load a code on the next rising edge, then let the network settle
  task automatic load(input int value);
    @(negedge clk);
    code = 10'(value);
    @(posedge clk);
    #1;
  endtask

  // Write every code at one setting as "compensate code lout out_final iref_h iref_l"
  task automatic sweep(input bit compensated);
    compensate = compensated;
    for (int c = 0; c < CODES; c++) begin
      load(c);
      $fdisplay(file, "%0d %0d %.12e %.12e %.12e %.12e", compensated, c, lout, out_final, iref_h, iref_l);
    end
  endtask

  // Write the output every 10 ns as "time out" through a wake-up at code 1008 and two full-scale steps
  task automatic steps();
    pd = 1;
    code = 10'd1008;
    fork
      begin
        #1000 pd = 0;
        #4000 code = 10'd16;
        #4000 code = 10'd1008;
        #4000;
      end
      forever begin
        $fdisplay(file, "%.6e %.12e", $realtime * 1e-9, out);
        #10;
      end
    join_any
    disable fork;
  endtask

  // Write every draw's compensated output as "draw code out_final", one parameter block a draw
  task automatic draws();
    bit found;
    int draw;
    draw = 0;
    found = 1;
    while (found) begin
      for (int c = 0; c < CODES; c++) begin
        load(c);
        $fdisplay(file, "%0d %0d %.12e", draw, c, out_final);
      end
      draw++;
      $display("model: draw %0d swept", draw);
      model.read_parameters(found);
    end
  endtask

  // Write the VREFH line current of every pair of codes with the legs that differ open, as "first second current"
  task automatic transitions();
    logic [14:0] ladder_open;
    logic [5:0]  aux_open;
    logic [6:0]  binary_of [CODES];
    logic [7:1]  therm_of [CODES];
    logic [5:0]  aux_of [CODES];
    real         current;

    // Record the legs of every code
    for (int c = 0; c < CODES; c++) begin
      load(c);
      binary_of[c] = model.binary;
      therm_of[c] = model.therm;
      aux_of[c] = model.aux;
    end

    // Open the legs that differ between each pair, from the first code's state
    for (int first = 0; first < CODES; first++) begin
      load(first);
      for (int second = first + 1; second < CODES; second++) begin
        ladder_open = {1'b0, therm_of[first] ^ therm_of[second], binary_of[first] ^ binary_of[second]};
        aux_open = aux_of[first] ^ aux_of[second];
        model.line_current_open(ladder_open, aux_open, current);
        $fdisplay(file, "%0d %0d %.12e", first, second, current);
      end
      if (first % 128 == 127) $display("model: transitions from %0d codes written", first + 1);
    end
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model: no +mode=");
    if (!$value$plusargs("result=%s", result)) $fatal(1, "model: no +result=FILE");
    file = $fopen(result, "w");
    if (file == 0) $fatal(1, "model: cannot write %0s", result);

    // Clock the static runs at 100 MHz. Their figures do not depend on time, and the
    // buffer's integration steps between updates cost most of a run at 20 MHz.
    if (mode == "draws" || mode == "transitions") half_period = 5.0;

    // Reset with the code at 0, then release
    #100 rst_n = 1;
    #100;
    if (mode == "sweep") begin
      sweep(1);
      sweep(0);
    end else if (mode == "steps") steps();
    else if (mode == "draws") draws();
    else if (mode == "transitions") transitions();
    else $fatal(1, "model: unknown mode %0s", mode);
    $fclose(file);
    $display("model: %0s done", mode);
    $finish;
  end

endmodule
