// Self-checking testbench of caber_control around a behavioural loop.
`timescale 1ns / 1ps

module logic_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       trim_load = 1'b0;
  logic [4:0] trim_in = 5'd0;
  logic       q = 1'b0;
  logic [7:0] count;
  logic [4:0] trim;
  logic       ready, cal, rst_int;

  int failures = 0;
  int unknowns = 0;

  always #5 clk = ~clk;

  caber_control dut (.*);

  // behavioural loop: first-order noise shaping at the static balance
  real input_mv = 0.0;
  real gain = 1.0;
  real offset_mv = 0.0;
  real integral = 0.0;

  function automatic real mean_decision(real vin, logic [4:0] code);
    return (20.7 * gain * (vin + offset_mv) + 51.8 * (36.0 + code) / 49.0) / (518.0 * (36.0 + code) / 49.0);
  endfunction

  function automatic int expected(real vin, logic [4:0] code);
    real share = 100.0 * mean_decision(vin, code);
    return share > 100.0 ? 100 : share < 0.0 ? 0 : int'(share);
  endfunction

  always @(posedge clk) begin
    if (rst_int) integral = 0.5;
    else integral = integral + mean_decision(cal ? 16.0 : input_mv, trim) - (q ? 1.0 : 0.0);
    q <= #2 integral > 0.0;
  end

  // rst_int moves only on a rising clock edge, falls RESET_CYCLES cycles into a sense and
  // rises once the last counted decision is taken, except when rst_n aborts a sense.
  realtime last_rise = -1.0;
  int reset_edges = 0;
  int released_edges = 0;
  int reset_falls = 0;

  always @(posedge clk) begin
    last_rise = $realtime;
    if (rst_int && dut.sensing) reset_edges++;
    if (!rst_int) released_edges++;
  end

  always @(rst_int) begin
    if (!rst_n || $isunknown(rst_int)) begin
      reset_edges = 0;
      released_edges = 0;
    end else begin
      check("rst_int changes only on a rising clock edge", $realtime == last_rise);
      if (!rst_int) begin
        reset_falls++;
        check($sformatf("rst_int falls %0d cycles into a sense", reset_edges), reset_edges == dut.RESET_CYCLES);
        released_edges = 0;
      end else begin
        check($sformatf("rst_int rises %0d cycles after its fall", released_edges),
              released_edges == dut.WARMUP_CYCLES + dut.COUNT_CYCLES + 1);
        reset_edges = 0;
      end
    end
  end

  task automatic check(input string what, input logic good);
    if (!good) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  task automatic sense(input real vin, output int result);
    input_mv = vin;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    check("ready falls with start", !ready);
    @(posedge ready);
    result = count;
  endtask

  task automatic power_up(input real new_gain, input logic load, input logic [4:0] code);
    gain = new_gain;
    trim_load = load;
    trim_in = code;
    rst_n = 1'b0;
    #33;
    if ((^{count, trim, ready, cal, rst_int}) === 1'bx) begin
      unknowns++;
      $display("unknown after reset: count %b trim %b ready %b cal %b rst_int %b", count, trim, ready, cal, rst_int);
    end
    #100 rst_n = 1'b1;
    @(posedge ready);
    if ((^{count, trim, ready, cal, rst_int}) === 1'bx) begin
      unknowns++;
      $display("unknown after reset: count %b trim %b ready %b cal %b rst_int %b", count, trim, ready, cal, rst_int);
    end
  endtask

  // the count of the restore check's sense, and whether a search followed
  int restore_count;
  logic searched;

  always @(posedge clk) begin
    if (dut.state == dut.RESTORE && dut.sense_done) restore_count = dut.last_count;
    if (dut.state == dut.SEARCH && dut.sensing) searched = 1'b1;
  end

  int result, low, high;
  int best;
  int distance;
  real gains[3] = '{0.8, 1.0, 1.2};

  function automatic int away(int value, int target);
    return value > target ? value - target : target - value;
  endfunction

  initial begin
    // search at three gains, the kept code closest to 74
    for (int i = 0; i < 3; i++) begin
      power_up(gains[i], 1'b0, 5'd0);
      best = 100;
      for (int code = 0; code < 32; code++) begin
        distance = away(expected(16.0, code), 74);
        if (distance < best) best = distance;
      end
      check($sformatf("search within one count of the best code at gain %0.1f", gains[i]),
            away(count, 74) <= best + 1);
      check("cal low and reset high while idle", !cal && rst_int);
      sense(9.52, high);
      sense(7.41, low);
      check($sformatf("P 200k %0d above AP 260k %0d", high, low), high > low);
      check("P 200k near its expected count", away(high, expected(9.52, trim)) <= 1);
    end

    // start while busy is ignored
    input_mv = 5.0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (20) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    @(posedge ready);
    repeat (3) @(negedge clk);
    check("a start while busy gives one sense only", ready);
    check("count at 5 mV", away(count, expected(5.0, trim)) <= 1);

    // over-range input saturates at 100
    sense(40.0, result);
    check($sformatf("over-range count %0d is 100", result), result == 100);

    // reset in mid-sense aborts and searches again
    input_mv = 10.0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (70) @(negedge clk);
    rst_n = 1'b0;
    #1 check("reset aborts the sense", rst_int && !ready);
    #50 rst_n = 1'b1;
    @(posedge ready);
    check("search after an aborted sense", away(count, 74) <= 3);

    // restore keeps a good code after one reference sense
    power_up(gain, 1'b1, trim);
    check("restored code kept", trim == trim_in);
    // a stale code is searched again
    power_up(1.25, 1'b1, 5'd0);
    check("stale restored code replaced", trim != 5'd0 && away(count, 74) <= 3);

    // a restored code two counts off is searched again
    restore_count = -1;
    searched = 1'b0;
    power_up(1.0336, 1'b1, 5'd13);
    check($sformatf("restore case reads 76 (read %0d)", restore_count), restore_count == 76);
    check("restored code reading 76 searched again", searched && away(count, 74) <= 1);
    check($sformatf("rst_int fell in every sense (%0d falls)", reset_falls), reset_falls > 20);

    $display("bench_failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #2_000_000;
    $display("logic bench timed out");
    $fatal(1);
  end

endmodule
