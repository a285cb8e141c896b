// The channel host on a behavioural loop, every output change printed for a trace comparison.
`timescale 1ns / 1ps

module host_trace_tb #(
    parameter int RESET_HOLD  = 100,
    parameter int READS       = 5,
    parameter int STEP_CELLS  = 1,
    parameter int IDLE_CYCLES = 0,
    parameter int TRIM_LOAD   = 0,
    parameter int TRIM_IN     = 0,
    parameter int RUN_CYCLES  = 20000
);

  logic       clk = 1'b0;
  logic       q = 1'b0;
  logic       cal, rst_int, ready, strobe;
  logic [4:0] trim;
  logic [7:0] count;
  logic [1:0] cell_select;

  always #5 clk = ~clk;

  channel_host #(
      .RESET_HOLD (RESET_HOLD),
      .READS      (READS),
      .STEP_CELLS (STEP_CELLS),
      .IDLE_CYCLES(IDLE_CYCLES),
      .TRIM_LOAD  (TRIM_LOAD),
      .TRIM_IN    (TRIM_IN)
  ) host (
      .*
  );

  // behavioural loop with a little offset, so the search ends off the middle code
  real integral = 0.0;
  real levels[4] = '{9.52, 7.41, 18.18, 14.29};

  function automatic real mean_decision(real vin, logic [4:0] code);
    return (20.7 * 1.07 * (vin + 0.3) + 51.8 * (36.0 + code) / 49.0) / (518.0 * (36.0 + code) / 49.0);
  endfunction

  always @(posedge clk) begin
    if (rst_int !== 1'b0) integral = 0.5;
    else integral = integral + mean_decision(cal ? 16.0 : levels[cell_select], trim) - (q ? 1.0 : 0.0);
    q <= #2 integral > 0.0;
  end

  // sampled 1 ns after each clock edge, printed when anything moved
  string line, last_line = "";

  always @(clk) begin
    #1 line = $sformatf("cal %b rst_int %b trim %0d ready %b count %0d cell %0d strobe %b", cal, rst_int, trim,
                        ready, count, cell_select, strobe);
    if (line != last_line) $display("%0t %s", $time, line);
    last_line = line;
  end

  initial begin
    repeat (RUN_CYCLES) @(posedge clk);
    $finish;
  end

endmodule
