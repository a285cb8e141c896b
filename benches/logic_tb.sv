// Self-checking testbench of caber_control around a behavioural loop.
`timescale 1ns / 1ps

module logic_tb;

  // Tracking falls due after 4 user senses or 3000 cycles here, so its cases stay short.
  localparam int TRACK_SENSES = 4;
  localparam int TRACK_CYCLES = 3000;
  localparam real PERIOD = 10.0;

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

  always #(PERIOD / 2) clk = ~clk;

  caber_control #(
      .TRACK_SENSES(TRACK_SENSES),
      .TRACK_CYCLES(TRACK_CYCLES)
  ) dut (
      .*
  );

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

  // An unknown condition fails as well.
  task automatic check(input string what, input logic good);
    if (good !== 1'b1) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  function automatic int away(int value, int target);
    return value > target ? value - target : target - value;
  endfunction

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

  // Outputs are sampled before each rising edge. While ready is high nothing moves, cal is
  // low and rst_int high. count changes only on the edge where ready rises, and cal and trim
  // hold while rst_int is low.
  logic       was_valid = 1'b0;
  logic       was_ready, was_cal, was_rst_int;
  logic [4:0] was_trim;
  logic [7:0] was_count;

  // each sense since the senses were last cleared: cal and code while it counted, its count
  // and when it ended
  int         senses = 0;
  logic       sense_cal[8];
  logic [4:0] sense_code[8];
  int         sense_count[8];
  realtime    sense_end[8];

  always @(posedge clk) begin
    if (rst_n && was_valid) begin
      if (was_ready && ready) begin
        check("trim holds while ready", trim == was_trim);
        check("cal low and rst_int high while ready", !cal && rst_int);
      end
      if (count != was_count) check("count changes only as ready rises", !was_ready && ready);
      if (!was_rst_int && !rst_int) check("cal and trim hold through a sense", cal == was_cal && trim == was_trim);
      if (was_rst_int && !rst_int && senses < 8) begin
        sense_cal[senses]  = cal;
        sense_code[senses] = trim;
      end
      if (dut.sense_done && senses < 8) begin
        sense_count[senses] = dut.last_count;
        sense_end[senses]   = $realtime;
        senses++;
      end
    end
    was_valid   = rst_n;
    was_ready   = ready;
    was_cal     = cal;
    was_rst_int = rst_int;
    was_trim    = trim;
    was_count   = count;
  end

  // the bench's own tracking schedule, counted from the last trim event
  int      since_senses = 0;
  realtime since_time = 0.0;

  function automatic logic tracking_due();
    return since_senses >= TRACK_SENSES || $realtime - since_time >= TRACK_CYCLES * PERIOD;
  endfunction

  function automatic logic [4:0] tracked_code(logic [4:0] code, int reference);
    if (reference < dut.TRACK_LOW && code != 5'd0) return code - 5'd1;
    if (reference > dut.TRACK_HIGH && code != 5'd31) return code + 5'd1;
    return code;
  endfunction

  // One start and its busy period. A tracking sense with cal high comes first when the
  // schedule says it is due, and moves the code by at most one step before the user's sense.
  // With again set, start is pulsed once more that many cycles into the busy period.
  logic tracked;
  int   reference;

  task automatic sense(input real vin, output int result, input int again = 0);
    tracked = tracking_due();
    input_mv = vin;
    @(negedge clk) start = 1'b1;
    senses = 0;
    @(negedge clk) start = 1'b0;
    check("ready falls with start", !ready);
    if (again > 0) begin
      repeat (again - 1) @(negedge clk);
      check("second start lands inside the busy period", !ready);
      start = 1'b1;
      @(negedge clk) start = 1'b0;
    end
    @(posedge ready);
    result = count;
    if (tracked) begin
      check($sformatf("tracking sense then the user's sense (%0d senses)", senses),
            senses == 2 && sense_cal[0] && !sense_cal[1]);
      reference = sense_count[0];
      check($sformatf("code %0d after a tracking count of %0d at code %0d", sense_code[1], reference, sense_code[0]),
            sense_code[1] == tracked_code(sense_code[0], reference));
      since_senses = 1;
      since_time   = sense_end[0];
    end else begin
      check($sformatf("the user's sense alone (%0d senses)", senses), senses == 1 && !sense_cal[0]);
      since_senses++;
    end
    check("count is the user's sense", result == sense_count[senses-1] && trim == sense_code[senses-1]);
    if (again > 0) begin
      repeat (3) @(negedge clk);
      check("a start while busy gives no further sense", ready && senses <= 2);
    end
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  task automatic check_unknowns();
    if ((^{count, trim, ready, cal, rst_int}) === 1'bx) begin
      unknowns++;
      $display("unknown after reset: count %b trim %b ready %b cal %b rst_int %b", count, trim, ready, cal, rst_int);
    end
  endtask

  task automatic release_reset();
    #50 rst_n = 1'b1;
    @(posedge ready);
    check_unknowns();
    since_senses = 0;
    since_time   = $realtime;
  endtask

  task automatic power_up(input real new_gain, input logic load, input logic [4:0] code);
    gain = new_gain;
    trim_load = load;
    trim_in = code;
    rst_n = 1'b0;
    #33;
    check_unknowns();
    #50;
    release_reset();
  endtask

  // the count of the restore check's sense, and whether a search followed
  int restore_count;
  logic searched;

  always @(posedge clk) begin
    if (dut.state == dut.RESTORE && dut.sense_done) restore_count = dut.last_count;
    if (dut.state == dut.SEARCH && dut.sensing) searched = 1'b1;
  end

  // rst_n in the middle of a sense or of the search
  task automatic abort(input string what);
    rst_n = 1'b0;
    #1 check($sformatf("reset in %s: count %0d, trim %0d, ready %b, cal %b, rst_int %b",
                       what, count, trim, ready, cal, rst_int),
             count == 0 && trim == 5'b10000 && !ready && !cal && rst_int);
    searched = 1'b0;
    restore_count = -1;
    release_reset();
  endtask

  int result, low, high;
  int best;
  int distance;
  int tracking_senses;
  logic [4:0] code;
  real gains[3] = '{0.8, 1.0, 1.2};

  function automatic int best_distance();
    int least = 100;
    for (int candidate = 0; candidate < 32; candidate++) begin
      if (away(expected(16.0, candidate), 74) < least) least = away(expected(16.0, candidate), 74);
    end
    return least;
  endfunction

  initial begin
    // search at three gains, the kept code closest to 74
    for (int i = 0; i < 3; i++) begin
      power_up(gains[i], 1'b0, 5'd0);
      best = best_distance();
      check($sformatf("search within one count of the best code at gain %0.1f", gains[i]),
            away(count, 74) <= best + 1);
      check("cal low and reset high while idle", !cal && rst_int);
      sense(9.52, high);
      sense(7.41, low);
      check($sformatf("P 200k %0d above AP 260k %0d", high, low), high > low);
      check("P 200k near its expected count", away(high, expected(9.52, trim)) <= 1);
    end

    // start while busy is ignored
    sense(5.0, result, 20);
    check("count at 5 mV", away(result, expected(5.0, trim)) <= 1);

    // over-range input saturates at 100
    sense(40.0, result);
    check($sformatf("over-range count %0d is 100", result), result == 100);

    // tracking by senses, with a start inside the tracking sense and one inside the user's
    check("tracking due after four user senses", tracking_due());
    code = trim;
    sense(5.0, result, 20);
    check("tracked by senses", tracked && trim == code);
    check("count at 5 mV after tracking", away(result, expected(5.0, trim)) <= 1);
    for (int i = 0; i < TRACK_SENSES - 1; i++) sense(12.0, result);
    sense(12.0, result, 250);
    check("tracked again after four more user senses", tracked);

    // tracking by cycles: nothing while idle, then a tracking sense at the next start
    power_up(1.0, 1'b0, 5'd0);
    idle(TRACK_CYCLES * 2 / 3);
    sense(9.52, result);
    check("no tracking before the cycle limit", !tracked);
    reset_falls = 0;
    idle(TRACK_CYCLES);
    check("no sense while idle past the cycle limit", reset_falls == 0 && ready);
    sense(9.52, result);
    check("tracked by cycles after one user sense", tracked && since_senses == 1);

    // tracking follows a drifting scale, down to 0.8 and back, 0.002 a sense
    tracking_senses = 0;
    code = trim;
    for (int i = 0; i < 200; i++) begin
      gain = i < 100 ? 1.0 - 0.002 * i : 0.6 + 0.002 * i;
      sense(9.52, result);
      if (tracked) begin
        tracking_senses++;
        check($sformatf("tracking sense reads %0d, within a count of the window", reference),
              reference >= dut.TRACK_LOW - 1 && reference <= dut.TRACK_HIGH + 1);
      end
      // The scale moves on between tracking senses, so the reference can leave the window
      // by a count before the next one sees it.
      check($sformatf("reference at code %0d and gain %0.3f within a count of the window", trim, gain),
            expected(16.0, trim) >= dut.TRACK_LOW - 1 && expected(16.0, trim) <= dut.TRACK_HIGH + 1);
      if (i == 99) begin
        check($sformatf("code %0d followed the scale down from %0d", trim, code), trim + 5 <= code);
        check("untracked reference would read under 64", expected(16.0, code) < 64);
      end
    end
    check($sformatf("%0d tracking senses over 200 user senses", tracking_senses), tracking_senses == 50);
    check($sformatf("code %0d back near %0d", trim, code), away(trim, code) <= 1);

    // tracking saturates at both ends of the code
    power_up(0.5, 1'b0, 5'd0);
    check("low scale searches to code 0", trim == 5'd0);
    for (int i = 0; i < TRACK_SENSES + 1; i++) sense(9.52, result);
    check($sformatf("code %0d held at 0 by a low reference", trim), tracked && reference < dut.TRACK_LOW && trim == 5'd0);
    power_up(2.0, 1'b0, 5'd0);
    check("high scale searches to code 31", trim == 5'd31);
    for (int i = 0; i < TRACK_SENSES + 1; i++) sense(9.52, result);
    check($sformatf("code %0d held at 31 by a high reference", trim), tracked && reference > dut.TRACK_HIGH && trim == 5'd31);

    // reset in mid-sense aborts and searches again
    power_up(1.0, 1'b0, 5'd0);
    input_mv = 10.0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    idle(70);
    abort("a user sense");
    check("search after an aborted sense", searched && away(count, 74) <= 3);

    // reset in a tracking sense, released into a restore
    for (int i = 0; i < TRACK_SENSES; i++) sense(9.52, result);
    code = trim;
    input_mv = 9.52;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    idle(70);
    check("a tracking sense is under way", cal && !rst_int);
    trim_load = 1'b1;
    trim_in = code;
    abort("a tracking sense");
    check("restore after an aborted tracking sense", !searched && restore_count >= 0 && trim == code);
    trim_load = 1'b0;

    // reset in mid-search aborts and searches again
    gain = 1.2;
    rst_n = 1'b0;
    #50 rst_n = 1'b1;
    idle(400);
    check("the search is under way", dut.state == dut.SEARCH && !rst_int && cal);
    abort("the search");
    check("search again after an aborted search", searched && away(count, 74) <= best_distance() + 1);

    // restore keeps a good code after one reference sense
    power_up(1.0, 1'b0, 5'd0);
    power_up(gain, 1'b1, trim);
    check("restored code kept", trim == trim_in);

    // a stale code, trimmed at 1.0 and restored at 0.85, reads outside the window and is searched again
    restore_count = -1;
    searched = 1'b0;
    code = trim;
    power_up(0.85, 1'b1, code);
    check($sformatf("stale restore reads %0d, outside the window", restore_count),
          restore_count >= 0 && (restore_count < dut.TRACK_LOW || restore_count > dut.TRACK_HIGH));
    check("stale restored code searched again", searched && trim < code && away(count, 74) <= best_distance() + 1);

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
    #5_000_000;
    $display("logic bench timed out");
    $fatal(1);
  end

endmodule
