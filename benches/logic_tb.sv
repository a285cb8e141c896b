// Self-checking testbench of caber_control around a behavioural loop, at one column and on a bank.
`timescale 1ns / 1ps

module logic_bench #(
    parameter int COLUMNS = 1,
    parameter NAME = "single"
) (
    output int   failures,
    output int   unknowns,
    output logic finished
);

  // Tracking falls due after 4 user senses or 3000 cycles here, so its cases stay short.
  localparam int TRACK_SENSES = 4;
  localparam int TRACK_CYCLES = 3000;
  localparam real PERIOD = 10.0;

  logic                 clk = 1'b0;
  logic                 rst_n = 1'b1;
  logic                 start = 1'b0;
  logic [1:0]           length = 2'd0;
  logic                 selfref = 1'b0;
  logic [6:0]           threshold = 7'd0;
  logic                 trim_load = 1'b0;
  logic [5*COLUMNS-1:0] trim_in = '0;
  logic [COLUMNS-1:0]   q = '0;
  logic [9*COLUMNS-1:0] count;
  logic [5*COLUMNS-1:0] trim;
  logic                 ready, cal, rst_int;
  logic                 write_p, write_error, bit_valid;
  logic [COLUMNS-1:0]   write_ap, bits;
  logic                 write_done = 1'b0;

  initial begin
    failures = 0;
    unknowns = 0;
    finished = 1'b0;
  end

  always #(PERIOD / 2) clk = ~clk;

  caber_control #(
      .COLUMNS     (COLUMNS),
      .TRACK_SENSES(TRACK_SENSES),
      .TRACK_CYCLES(TRACK_CYCLES)
  ) dut (
      .*
  );

  function automatic int column_count(int column);
    return count[9*column+:9];
  endfunction

  function automatic logic [4:0] column_code(int column);
    return trim[5*column+:5];
  endfunction

  // Behavioural loop: first-order noise shaping at the static balance, a loop per column with
  // its own input, offset and scale. Column 0 has no offset and the nominal scale.
  real  gain = 1.0;
  real  input_mv[COLUMNS];
  real  offset_mv[COLUMNS];
  real  scale[COLUMNS];
  real  integral[COLUMNS];
  logic cell_ap[COLUMNS];
  logic use_cells = 1'b0;

  // small bank, P 200k and AP 260k
  localparam real P_MV = 9.52;
  localparam real AP_MV = 7.41;

  initial begin
    for (int column = 0; column < COLUMNS; column++) begin
      input_mv[column]  = 0.0;
      offset_mv[column] = column == 0 ? 0.0 : 0.4 * ((column * 3) % 5 - 2);
      scale[column]     = column == 0 ? 1.0 : 1.0 + 0.015 * ((column * 2) % 5 - 2);
      integral[column]  = 0.0;
      cell_ap[column]   = 1'b0;
    end
  end

  function automatic real mean_decision(int column, real vin, logic [4:0] code);
    return (20.7 * gain * scale[column] * (vin + offset_mv[column]) + 51.8 * (36.0 + code) / 49.0)
           / (518.0 * (36.0 + code) / 49.0);
  endfunction

  function automatic int expected(int column, real vin, logic [4:0] code, int decisions = 100);
    real share = decisions * mean_decision(column, vin, code);
    return share > decisions ? decisions : share < 0.0 ? 0 : int'(share);
  endfunction

  function automatic real column_input(int column);
    return use_cells ? (cell_ap[column] ? AP_MV : P_MV) : input_mv[column];
  endfunction

  logic [COLUMNS-1:0] decisions_next;

  always @(posedge clk) begin
    for (int column = 0; column < COLUMNS; column++) begin
      if (rst_int) integral[column] = 0.5;
      else integral[column] = integral[column]
                              + mean_decision(column, cal ? 16.0 : column_input(column), column_code(column))
                              - (q[column] ? 1.0 : 0.0);
      decisions_next[column] = integral[column] > 0.0;
    end
    q <= #2 decisions_next;
  end

  // An unknown condition fails as well.
  task automatic check(input string what, input logic good);
    if (good !== 1'b1) begin
      failures++;
      $display("FAIL %s: %s at %0t", NAME, what, $time);
    end
  endtask

  function automatic int away(int value, int target);
    return value > target ? value - target : target - value;
  endfunction

  // The array: it writes the cells that a request names and raises write_done for one cycle
  // on the falling edge ack_delay cycles into the request, so the request stays high for
  // ack_delay cycles (for ever when ack_delay is 0). ack_hold keeps write_done high
  // throughout, as an acknowledge stuck from before the request would.
  int   ack_delay = 3;
  logic ack_hold = 1'b0;
  int   request_cycles = 0;
  int   writes_p = 0;
  int   writes_ap = 0;

  always @(negedge clk) begin
    if (rst_n && (write_p || write_ap != '0)) begin
      request_cycles++;
      if (request_cycles == ack_delay) begin
        write_done = 1'b1;
        for (int column = 0; column < COLUMNS; column++) begin
          if (write_p) cell_ap[column] = 1'b0;
          if (write_ap[column]) cell_ap[column] = 1'b1;
        end
        if (write_p) writes_p++;
        else writes_ap++;
      end else begin
        write_done = ack_hold;
      end
    end else begin
      request_cycles = 0;
      write_done = ack_hold;
    end
  end

  // rst_int moves only on a rising clock edge, falls RESET_CYCLES cycles into a sense and
  // rises once the last counted decision is taken, except when rst_n aborts a sense. A
  // reference sense counts 100 decisions, a user's sense as many as its length gave.
  realtime last_rise = -1.0;
  int      reset_edges = 0;
  int      released_edges = 0;
  int      reset_falls = 0;
  int      user_decisions = 100;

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
              released_edges == dut.WARMUP_CYCLES + (cal ? 100 : user_decisions) + 1);
        reset_edges = 0;
      end
    end
  end

  // Outputs are sampled before each rising edge. While ready is high nothing moves, cal is
  // low, rst_int high and no write is requested. count changes only on the edge where ready
  // or bit_valid rises, and cal and trim hold while rst_int is low. While a write is
  // requested cal and rst_int are high, so the bitline never reaches int1.
  logic                 was_valid = 1'b0;
  logic                 was_ready, was_cal, was_rst_int, was_write_p, was_bit_valid;
  logic [COLUMNS-1:0]   was_write_ap, was_bits;
  logic [5*COLUMNS-1:0] was_trim;
  logic [9*COLUMNS-1:0] was_count;

  // each sense since the senses were last cleared: cal and codes while it counted, its counts
  // and when it ended
  int         senses = 0;
  logic       sense_cal[8];
  logic [4:0] sense_code[8][COLUMNS];
  int         sense_count[8][COLUMNS];
  realtime    sense_end[8];

  // edges of the busy period, numbered by rising clock edge
  int edge_number = 0;
  int ready_fall, ready_rise, write_p_rise, write_p_fall, write_ap_rise, write_ap_fall, valid_rise;
  int cal_rises, cal_falls;
  int cal_fall[8];

  always @(posedge clk) begin
    edge_number++;
    if (rst_n && was_valid) begin
      if (was_ready && ready) begin
        check("trim holds while ready", trim == was_trim);
        check("cal low and rst_int high while ready", !cal && rst_int);
        check("no write while ready", !write_p && write_ap == '0);
        check("bits hold while ready", bits == was_bits);
      end
      if (count != was_count)
        check("count changes only as ready or bit_valid rises", !was_ready && ready || !was_bit_valid && bit_valid);
      if (!was_rst_int && !rst_int) check("cal and trim hold through a sense", cal == was_cal && trim == was_trim);
      if (write_p || write_ap != '0) check("cal and rst_int high through a write", cal && rst_int);
      check("write P and write AP never together", !(write_p && write_ap != '0));
      if (was_rst_int && !rst_int && senses < 8) begin
        sense_cal[senses] = cal;
        for (int column = 0; column < COLUMNS; column++) sense_code[senses][column] = column_code(column);
      end
      if (dut.sense_done && senses < 8) begin
        for (int column = 0; column < COLUMNS; column++) sense_count[senses][column] = dut.last_count[column];
        sense_end[senses] = $realtime;
        senses++;
      end
      if (was_ready && !ready) ready_fall = edge_number;
      if (!was_ready && ready) ready_rise = edge_number;
      if (!was_write_p && write_p) write_p_rise = edge_number;
      if (was_write_p && !write_p) write_p_fall = edge_number;
      if (was_write_ap == '0 && write_ap != '0) write_ap_rise = edge_number;
      if (was_write_ap != '0 && write_ap == '0) write_ap_fall = edge_number;
      if (!was_bit_valid && bit_valid) valid_rise = edge_number;
      if (!was_cal && cal) cal_rises++;
      if (was_cal && !cal && cal_falls < 8) begin
        cal_fall[cal_falls] = edge_number;
        cal_falls++;
      end
    end
    was_valid     = rst_n;
    was_ready     = ready;
    was_cal       = cal;
    was_rst_int   = rst_int;
    was_trim      = trim;
    was_count     = count;
    was_write_p   = write_p;
    was_write_ap  = write_ap;
    was_bits      = bits;
    was_bit_valid = bit_valid;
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

  function automatic int decisions_of(logic [1:0] value);
    return value[1] ? 400 : value[0] ? 200 : 100;
  endfunction

  // One start and its busy period. A tracking sense with cal high comes first when the
  // schedule says it is due, and moves each code by at most one step before the user's
  // senses. With again set, start is pulsed once more that many cycles into the busy period.
  // A self-referenced read senses twice, A and B, and each column's count is B.
  logic tracked;
  int   reference[COLUMNS];
  int   results[COLUMNS];

  task automatic begin_busy(input logic self_referenced);
    tracked = tracking_due();
    user_decisions = decisions_of(length);
    selfref = self_referenced;
    @(negedge clk) start = 1'b1;
    senses = 0;
    cal_falls = 0;
    cal_rises = 0;
    @(negedge clk) start = 1'b0;
    check("ready falls with start", !ready);
  endtask

  task automatic start_again(input int again);
    if (again > 0) begin
      repeat (again - 1) @(negedge clk);
      check("second start lands inside the busy period", !ready);
      start = 1'b1;
      @(negedge clk) start = 1'b0;
    end
  endtask

  // ready, then one more rising edge so that the monitor has taken its edges
  task automatic wait_ready();
    if (!ready) @(posedge ready);
    @(posedge clk) #1;
  endtask

  // the end of a busy period that a write error cut short: the tracking schedule moves on
  // by the senses that ran
  task automatic end_abandoned();
    wait_ready();
    check($sformatf("tracking sense as scheduled (%0d senses)", senses), (senses > 0 && sense_cal[0]) == tracked);
    if (tracked) begin
      since_senses = senses - 1;
      since_time   = sense_end[0];
    end else begin
      since_senses += senses;
    end
  endtask

  task automatic end_busy(input logic self_referenced, input int again);
    int user_senses;
    user_senses = self_referenced ? 2 : 1;
    wait_ready();
    for (int column = 0; column < COLUMNS; column++) results[column] = column_count(column);
    if (tracked) begin
      check($sformatf("tracking sense then %0d user senses (%0d senses)", user_senses, senses),
            senses == user_senses + 1 && sense_cal[0] && !sense_cal[1] && !sense_cal[senses-1]);
      for (int column = 0; column < COLUMNS; column++) begin
        reference[column] = sense_count[0][column];
        check($sformatf("column %0d code %0d after a tracking count of %0d at code %0d", column,
                        sense_code[1][column], reference[column], sense_code[0][column]),
              sense_code[1][column] == tracked_code(sense_code[0][column], reference[column]));
      end
      since_senses = user_senses;
      since_time   = sense_end[0];
    end else begin
      check($sformatf("the user's senses alone (%0d senses)", senses), senses == user_senses && !sense_cal[0]);
      since_senses += user_senses;
    end
    for (int column = 0; column < COLUMNS; column++)
      check($sformatf("column %0d count is the user's sense", column),
            results[column] == sense_count[senses-1][column] && column_code(column) == sense_code[senses-1][column]);
    if (again > 0) begin
      repeat (3) @(negedge clk);
      check("a start while busy gives no further sense", ready && senses <= user_senses + 1);
    end
  endtask

  // Each column reads vin plus half a millivolt for each column before it.
  task automatic set_inputs(input real vin);
    for (int column = 0; column < COLUMNS; column++) input_mv[column] = vin + 0.5 * column;
  endtask

  task automatic sense(input real vin, output int result, input int again = 0);
    set_inputs(vin);
    use_cells = 1'b0;
    begin_busy(1'b0);
    start_again(again);
    end_busy(1'b0, again);
    check($sformatf("user's sense takes %0d cycles from start to ready", ready_rise - ready_fall),
          ready_rise - ready_fall == dut.RESET_CYCLES + dut.WARMUP_CYCLES + user_decisions + 2
                                     + (tracked ? dut.RESET_CYCLES + dut.WARMUP_CYCLES + 100 + 3 : 0));
    result = results[0];
  endtask

  // counts of a user sense against the loop's expectation
  task automatic check_counts(input string what, input int decisions, input int slack = 1);
    for (int column = 0; column < COLUMNS; column++)
      check($sformatf("%s, column %0d: count %0d against %0d", what, column, results[column],
                      expected(column, input_mv[column], column_code(column), decisions)),
            away(results[column], expected(column, input_mv[column], column_code(column), decisions)) <= slack);
  endtask

  // One self-referenced read of the cells in pattern (1 is AP). The array acknowledges after
  // ack_delay cycles. The pattern must read back as bits, be written back, and every step
  // must keep its cycle count.
  logic [COLUMNS-1:0] pattern_read;

  task automatic self_read(input logic [COLUMNS-1:0] pattern, input int again = 0);
    int decisions, sense_cycles, first_release, a_index, b_index;
    logic [COLUMNS-1:0] wanted;
    set_cells(pattern);
    use_cells = 1'b1;
    writes_p  = 0;
    writes_ap = 0;
    begin_busy(1'b1);
    start_again(again);
    end_busy(1'b1, again);
    decisions    = user_decisions;
    sense_cycles = dut.RESET_CYCLES + dut.WARMUP_CYCLES + decisions + 2;
    a_index      = senses - 2;
    b_index      = senses - 1;
    for (int column = 0; column < COLUMNS; column++)
      wanted[column] = sense_count[b_index][column] - sense_count[a_index][column] >= threshold;
    pattern_read = bits;
    check($sformatf("bits %b from B - A at threshold %0d, expected %b", bits, threshold, wanted), bits == wanted);
    check($sformatf("bits %b read the cells %b", bits, pattern), bits == pattern);
    check("bit_valid stays high after the read", bit_valid && !write_error);
    for (int column = 0; column < COLUMNS; column++)
      check($sformatf("column %0d cell written back to %b", column, pattern[column]), cell_ap[column] == pattern[column]);
    check($sformatf("%0d P writes and %0d write-backs", writes_p, writes_ap), writes_p == 1 && writes_ap == (pattern != '0));

    // timing from the accepted start, with the tracking sense and its turn-around first
    first_release = ready_fall + (tracked ? dut.RESET_CYCLES + dut.WARMUP_CYCLES + 100 + 2 : 0) + dut.SETTLE_CYCLES;
    check($sformatf("cal rises with start (%0d rises)", cal_rises), cal_rises == (pattern != '0 ? 3 : 2));
    check($sformatf("sense A begins %0d cycles after start", cal_fall[0] - ready_fall),
          cal_fall[0] == first_release);
    check($sformatf("write P %0d cycles after sense A begins", write_p_rise - cal_fall[0]),
          write_p_rise - cal_fall[0] == sense_cycles);
    check($sformatf("write P held %0d cycles", write_p_fall - write_p_rise), write_p_fall - write_p_rise == ack_delay);
    check($sformatf("sense B begins %0d cycles after write_done", cal_fall[1] - write_p_fall),
          cal_fall[1] - write_p_fall == dut.SETTLE_CYCLES);
    check($sformatf("bit_valid %0d cycles after sense B begins", valid_rise - cal_fall[1]),
          valid_rise - cal_fall[1] == sense_cycles);
    if (pattern != '0) begin
      check("write-back requested with bit_valid", write_ap_rise == valid_rise);
      check($sformatf("write-back held %0d cycles", write_ap_fall - write_ap_rise), write_ap_fall - write_ap_rise == ack_delay);
      check($sformatf("ready %0d cycles after the write-back", ready_rise - write_ap_fall),
            ready_rise - write_ap_fall == dut.SETTLE_CYCLES && cal_fall[2] == ready_rise);
    end else begin
      check("ready with bit_valid when no cell read AP", ready_rise == valid_rise && cal_falls == 2);
    end
    use_cells = 1'b0;
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  task automatic check_unknowns();
    if ((^{count, trim, ready, cal, rst_int, write_p, write_ap, write_error, bits, bit_valid}) === 1'bx) begin
      unknowns++;
      $display("%s: unknown after reset: count %b trim %b ready %b cal %b rst_int %b write_p %b write_ap %b write_error %b bits %b bit_valid %b",
               NAME, count, trim, ready, cal, rst_int, write_p, write_ap, write_error, bits, bit_valid);
    end
  endtask

  // Every output stays known from the assertion of rst_n through its release.
  logic watch_reset = 1'b0;

  always @(negedge clk) if (watch_reset) check_unknowns();

  task automatic release_reset();
    #50 rst_n = 1'b1;
    wait_ready();
    watch_reset = 1'b0;
    check_unknowns();
    since_senses = 0;
    since_time   = $realtime;
  endtask

  task automatic set_codes(input logic [4:0] code);
    for (int column = 0; column < COLUMNS; column++) trim_in[5*column+:5] = code;
  endtask

  task automatic power_up(input real new_gain, input logic load, input logic [4:0] code);
    gain = new_gain;
    trim_load = load;
    set_codes(code);
    power_up_codes();
  endtask

  task automatic power_up_codes();
    rst_n = 1'b0;
    watch_reset = 1'b1;
    #33;
    check_unknowns();
    #50;
    release_reset();
  endtask

  // the counts of the restore check's sense, and whether a search followed
  int   restore_count[COLUMNS];
  logic searched;

  always @(posedge clk) begin
    if (dut.state == dut.RESTORE && dut.sense_done)
      for (int column = 0; column < COLUMNS; column++) restore_count[column] = dut.last_count[column];
    if (dut.state == dut.SEARCH && dut.sensing) searched = 1'b1;
  end

  task automatic clear_restore();
    for (int column = 0; column < COLUMNS; column++) restore_count[column] = -1;
    searched = 1'b0;
  endtask

  // rst_n in the middle of a sense, the search or a self-referenced read
  task automatic abort(input string what);
    rst_n = 1'b0;
    watch_reset = 1'b1;
    #1 check($sformatf("reset in %s: count %0d, trim %0d, ready %b, cal %b, rst_int %b, write_p %b, write_ap %b, write_error %b, bits %b, bit_valid %b",
                       what, count, trim, ready, cal, rst_int, write_p, write_ap, write_error, bits, bit_valid),
             count == '0 && trim == {COLUMNS{5'b10000}} && !ready && !cal && rst_int
             && !write_p && write_ap == '0 && !write_error && bits == '0 && !bit_valid);
    clear_restore();
    use_cells = 1'b0;
    release_reset();
  endtask

  int   result, low, high;
  int   distance;
  int   tracking_senses;
  int   kept;
  logic [4:0] code;
  logic [4:0] codes[COLUMNS];
  real  gains[3] = '{0.8, 1.0, 1.2};
  logic [COLUMNS-1:0] pattern;

  function automatic int best_distance(int column);
    int least = 100;
    for (int candidate = 0; candidate < 32; candidate++) begin
      if (away(expected(column, 16.0, candidate), 74) < least) least = away(expected(column, 16.0, candidate), 74);
    end
    return least;
  endfunction

  task automatic check_search(input string what, input int slack = 1);
    for (int column = 0; column < COLUMNS; column++)
      check($sformatf("%s, column %0d: count %0d at code %0d, best distance %0d", what, column, column_count(column),
                      column_code(column), best_distance(column)),
            away(column_count(column), 74) <= best_distance(column) + slack);
  endtask

  task automatic save_codes();
    for (int column = 0; column < COLUMNS; column++) codes[column] = column_code(column);
  endtask

  task automatic set_cells(input logic [COLUMNS-1:0] value);
    for (int column = 0; column < COLUMNS; column++) cell_ap[column] = value[column];
  endtask

  function automatic logic [COLUMNS-1:0] cells();
    for (int column = 0; column < COLUMNS; column++) cells[column] = cell_ap[column];
  endfunction

  // a mixed pattern: alternate columns from the top, so each bank has both P and AP
  function automatic logic [COLUMNS-1:0] mixed(int seed);
    logic [COLUMNS-1:0] value;
    for (int column = 0; column < COLUMNS; column++) value[column] = ((column + seed) % 3) != 0;
    return value;
  endfunction

  initial begin
    // search at three gains, each column's kept code closest to 74
    for (int i = 0; i < 3; i++) begin
      power_up(gains[i], 1'b0, 5'd0);
      check_search($sformatf("search at gain %0.1f", gains[i]));
      check("cal low and reset high while idle", !cal && rst_int);
      sense(9.52, high);
      for (int column = 0; column < COLUMNS; column++) reference[column] = results[column];
      check_counts("P 200k", 100);
      sense(7.41, low);
      for (int column = 0; column < COLUMNS; column++)
        check($sformatf("column %0d P 200k %0d above AP 260k %0d", column, reference[column], results[column]),
              reference[column] > results[column]);
    end

    // start while busy is ignored
    sense(5.0, result, 20);
    check_counts("count at 5 mV", 100);

    // over-range input saturates at 100
    sense(40.0, result);
    for (int column = 0; column < COLUMNS; column++)
      check($sformatf("column %0d over-range count %0d is 100", column, results[column]), results[column] == 100);

    // tracking by senses, with a start inside the tracking sense and one inside the user's
    check("tracking due after four user senses", tracking_due());
    save_codes();
    sense(5.0, result, 20);
    check("tracked by senses", tracked);
    for (int column = 0; column < COLUMNS; column++)
      check($sformatf("column %0d code kept by a reference inside the window", column), column_code(column) == codes[column]);
    check_counts("count at 5 mV after tracking", 100);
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
    save_codes();
    for (int i = 0; i < 200; i++) begin
      gain = i < 100 ? 1.0 - 0.002 * i : 0.6 + 0.002 * i;
      sense(9.52, result);
      if (tracked) tracking_senses++;
      for (int column = 0; column < COLUMNS; column++) begin
        if (tracked)
          check($sformatf("column %0d tracking sense reads %0d, within a count of the window", column, reference[column]),
                reference[column] >= dut.TRACK_LOW - 1 && reference[column] <= dut.TRACK_HIGH + 1);
        // The scale moves on between tracking senses, so the reference can leave the window
        // by a count before the next one sees it.
        check($sformatf("column %0d reference at code %0d and gain %0.3f within a count of the window", column,
                        column_code(column), gain),
              expected(column, 16.0, column_code(column)) >= dut.TRACK_LOW - 1
              && expected(column, 16.0, column_code(column)) <= dut.TRACK_HIGH + 1);
        if (i == 99) begin
          check($sformatf("column %0d code %0d followed the scale down from %0d", column, column_code(column), codes[column]),
                column_code(column) + 5 <= codes[column]);
          check($sformatf("column %0d untracked reference would read under 64", column),
                expected(column, 16.0, codes[column]) < 64);
        end
      end
    end
    check($sformatf("%0d tracking senses over 200 user senses", tracking_senses), tracking_senses == 50);
    for (int column = 0; column < COLUMNS; column++)
      check($sformatf("column %0d code %0d back near %0d", column, column_code(column), codes[column]),
            away(column_code(column), codes[column]) <= 1);

    // tracking saturates at both ends of the code
    power_up(0.5, 1'b0, 5'd0);
    check("low scale searches every column to code 0", trim == '0);
    for (int i = 0; i < TRACK_SENSES + 1; i++) sense(9.52, result);
    check($sformatf("codes %0h held at 0 by a low reference", trim),
          tracked && reference[0] < dut.TRACK_LOW && trim == '0);
    power_up(2.0, 1'b0, 5'd0);
    check("high scale searches every column to code 31", trim == '1);
    for (int i = 0; i < TRACK_SENSES + 1; i++) sense(9.52, result);
    check($sformatf("codes %0h held at 31 by a high reference", trim),
          tracked && reference[0] > dut.TRACK_HIGH && trim == '1);

    // reset in mid-sense aborts and searches again
    power_up(1.0, 1'b0, 5'd0);
    set_inputs(10.0);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    idle(70);
    abort("a user sense");
    check("search after an aborted sense", searched);
    check_search("search after an aborted sense", 3);

    // reset in a tracking sense, released into a restore
    for (int i = 0; i < TRACK_SENSES; i++) sense(9.52, result);
    code = column_code(0);
    set_inputs(9.52);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    idle(70);
    check("a tracking sense is under way", cal && !rst_int);
    trim_load = 1'b1;
    trim_in = trim;
    abort("a tracking sense");
    check($sformatf("restore after an aborted tracking sense (check reads %0d)", restore_count[0]),
          !searched && restore_count[0] >= 0 && trim == trim_in);
    trim_load = 1'b0;

    // reset in mid-search aborts and searches again
    gain = 1.2;
    rst_n = 1'b0;
    watch_reset = 1'b1;
    #50 rst_n = 1'b1;
    idle(400);
    check("the search is under way", dut.state == dut.SEARCH && !rst_int && cal);
    abort("the search");
    check("search again after an aborted search", searched);
    check_search("search again after an aborted search");

    // restore keeps a good code after one reference sense
    power_up(1.0, 1'b0, 5'd0);
    trim_in = trim;
    trim_load = 1'b1;
    power_up_codes();
    check("restored codes kept", trim == trim_in);

    // a stale code, trimmed at 1.0 and restored at 0.85, reads outside the window and is searched again
    clear_restore();
    save_codes();
    gain = 0.85;
    power_up_codes();
    check($sformatf("stale restore reads %0d, outside the window", restore_count[0]),
          restore_count[0] >= 0 && (restore_count[0] < dut.TRACK_LOW || restore_count[0] > dut.TRACK_HIGH));
    check("stale restored code searched again", searched && column_code(0) < codes[0]);
    check_search("stale restored code searched again");

    // a restored code two counts off is searched again
    clear_restore();
    power_up(1.0336, 1'b1, 5'd13);
    check($sformatf("restore case reads 76 (read %0d)", restore_count[0]), restore_count[0] == 76);
    check("restored code reading 76 searched again", searched && away(column_count(0), 74) <= 1);
    check($sformatf("rst_int fell in every sense (%0d falls)", reset_falls), reset_falls > 20);

    // sense lengths: 200 and 400 decisions, 3 taken as 400, and the search and tracking at 100
    power_up(1.0, 1'b0, 5'd0);
    length = 2'd1;
    sense(9.52, result);
    check_counts("P 200k over 200 decisions", 200);
    length = 2'd2;
    sense(9.52, result);
    check_counts("P 200k over 400 decisions", 400);
    length = 2'd3;
    sense(9.52, result);
    check_counts("P 200k at length 3, taken as 400 decisions", 400);
    length = 2'd0;
    sense(9.52, result);
    check_counts("P 200k over 100 decisions again", 100);
    length = 2'd2;
    tracking_senses = 0;
    for (int i = 0; i < TRACK_SENSES; i++) begin
      sense(12.0, result);
      if (tracked) tracking_senses++;
      check_counts("12 mV over 400 decisions", 400);
    end
    check("a tracking sense at 100 decisions ahead of a 400 sense", tracking_senses == 1);

    // a count at 400
    sense(40.0, result);
    for (int column = 0; column < COLUMNS; column++)
      check($sformatf("column %0d over-range count %0d is 400", column, results[column]), results[column] == 400);

    // length and selfref changed during a sense apply from the next start
    length = 2'd0;
    set_inputs(9.52);
    use_cells = 1'b0;
    begin_busy(1'b0);
    idle(30);
    length = 2'd2;
    selfref = 1'b1;
    end_busy(1'b0, 0);
    check("length and selfref changed in a sense leave it a 100 sense",
          ready_rise - ready_fall == dut.RESET_CYCLES + dut.WARMUP_CYCLES + 100 + 2 + (tracked ? dut.RESET_CYCLES + dut.WARMUP_CYCLES + 103 : 0)
          && !bit_valid && !write_p);
    check_counts("P 200k sensed while length changed", 100);
    selfref = 1'b0;
    sense(9.52, result);
    check_counts("P 200k at the new length", 400);
    length = 2'd0;

    // self-referenced reads: mixed P and AP across the columns, every cell P, every cell AP
    power_up(1.0, 1'b0, 5'd0);
    threshold = 7'd4;
    ack_delay = 3;
    self_read(mixed(0));
    self_read('0);
    self_read('1);
    self_read(mixed(1));
    self_read(mixed(2));
    check("no write error after good reads", !write_error);

    // both senses at the chosen length, threshold scaled to it
    length = 2'd2;
    threshold = 7'd16;
    self_read(mixed(0));
    length = 2'd1;
    threshold = 7'd8;
    self_read(mixed(1));
    length = 2'd0;
    threshold = 7'd4;

    // threshold against the counts themselves: at 0 every column reads AP, at 127 none does
    set_cells('0);
    threshold = 7'd127;
    use_cells = 1'b1;
    begin_busy(1'b1);
    end_busy(1'b1, 0);
    check($sformatf("threshold 127 reads every cell P (bits %b)", bits), bits == '0 && bit_valid);
    threshold = 7'd4;

    // threshold, like length and selfref, is taken at the accepted start
    set_cells(mixed(1));
    use_cells = 1'b1;
    begin_busy(1'b1);
    idle(30);
    threshold = 7'd127;
    end_busy(1'b1, 0);
    check($sformatf("threshold changed in a read leaves it at 4 (bits %b)", bits), bits == mixed(1) && bit_valid);
    threshold = 7'd4;
    use_cells = 1'b0;

    // a start while busy, in the write and in sense B
    self_read(mixed(0), dut.SETTLE_CYCLES + dut.RESET_CYCLES + dut.WARMUP_CYCLES + 100 + 2);
    self_read(mixed(1), 2 * dut.SETTLE_CYCLES + dut.RESET_CYCLES + dut.WARMUP_CYCLES + 100 + 100);

    // a plain sense after a read clears bit_valid and keeps the bits
    pattern = bits;
    sense(9.52, result);
    check("a plain sense clears bit_valid and keeps the bits", !bit_valid && bits == pattern);

    // tracking falls due before a self-referenced read and runs first
    for (int i = 0; i < TRACK_SENSES && !tracking_due(); i++) self_read(mixed(i));
    check("tracking due before a self-referenced read", tracking_due());
    self_read(mixed(2));
    check("tracked ahead of a self-referenced read", tracked);

    // write_done within a cycle, on the last allowed cycle, and a stray pulse before the request
    ack_delay = 1;
    self_read(mixed(0));
    ack_delay = dut.WRITE_CYCLES;
    self_read(mixed(1));
    ack_delay = 3;
    fork
      self_read(mixed(2));
      begin
        @(negedge rst_int);
        @(negedge clk) #2 write_done = 1'b1;
        @(negedge clk) #2 write_done = 1'b0;
      end
    join

    // write_done a cycle too late, never, or held high from before: the write is abandoned
    ack_delay = dut.WRITE_CYCLES + 1;
    set_cells(mixed(0));
    pattern = bits;
    use_cells = 1'b1;
    begin_busy(1'b1);
    end_abandoned();
    check($sformatf("write P acknowledged late gives write_error after %0d cycles", ready_rise - write_p_rise),
          write_error && !bit_valid && bits == pattern && !write_p && !cal && rst_int
          && ready_rise - write_p_rise == dut.WRITE_CYCLES);
    ack_delay = 3;
    self_read(mixed(1));
    check("write_error clears at the next start", !write_error);

    ack_delay = 0;
    set_cells(mixed(2));
    use_cells = 1'b1;
    begin_busy(1'b1);
    end_abandoned();
    check("write P never acknowledged gives write_error", write_error && !bit_valid && !write_p);
    check("cells left as they were", cells() == mixed(2));

    // write-back never acknowledged: bits kept and valid
    ack_delay = 3;
    set_cells('1);
    begin_busy(1'b1);
    wait (write_ap != '0 || ready);
    ack_delay = 0;
    end_abandoned();
    check($sformatf("write-back never acknowledged: write_error, bits %b kept and valid", bits),
          write_error && bit_valid && bits == '1 && write_ap == '0 && !cal && rst_int
          && ready_rise - write_ap_rise == dut.WRITE_CYCLES);
    ack_delay = 3;

    ack_hold = 1'b1;
    begin_busy(1'b1);
    end_abandoned();
    check("write_done held high from before the request gives write_error", write_error && !bit_valid);
    ack_hold = 1'b0;
    self_read(mixed(1));
    check("reads again after a write error", !write_error && bit_valid);

    // reset in each phase of a self-referenced read
    use_cells = 1'b1;
    for (int phase = 0; phase < 5; phase++) begin
      set_cells(mixed(phase));
      ack_delay = 20;
      begin_busy(1'b1);
      case (phase)
        0: wait (dut.state == dut.SETTLE_A || ready);
        1: wait (dut.state == dut.SENSE_A && !rst_int || ready);
        2: wait (write_p || ready);
        3: wait (dut.state == dut.SENSE_B && !rst_int || ready);
        default: wait (write_ap != '0 || ready);
      endcase
      check($sformatf("phase %0d of a self-referenced read reached", phase), !ready);
      idle(5);
      abort($sformatf("phase %0d of a self-referenced read", phase));
      check($sformatf("search after a reset in phase %0d of a self-referenced read", phase), searched);
      check_search($sformatf("search after a reset in phase %0d", phase));
      use_cells = 1'b1;
    end
    ack_delay = 3;
    use_cells = 1'b0;

    // the bank alone: one column's code saturating while the others do not, and a restore of
    // different codes, one of them stale
    if (COLUMNS > 1) begin
      scale[COLUMNS-1] = 0.45;
      power_up(1.0, 1'b0, 5'd0);
      check($sformatf("column %0d searched to code 0", COLUMNS - 1), column_code(COLUMNS - 1) == 5'd0);
      check_search("search beside a saturated column");
      for (int column = 0; column < COLUMNS - 1; column++)
        check($sformatf("column %0d away from the ends", column), column_code(column) > 5'd2 && column_code(column) < 5'd29);
      save_codes();
      for (int i = 0; i < TRACK_SENSES + 1; i++) sense(9.52, result);
      check($sformatf("saturated column held at 0 by a reference of %0d", reference[COLUMNS-1]),
            tracked && reference[COLUMNS-1] < dut.TRACK_LOW && column_code(COLUMNS - 1) == 5'd0);
      for (int column = 0; column < COLUMNS - 1; column++)
        check($sformatf("column %0d tracked within a step", column), away(column_code(column), codes[column]) <= 1);
      gain = 0.8;
      for (int i = 0; i < 3 * (TRACK_SENSES + 1); i++) sense(9.52, result);
      for (int column = 0; column < COLUMNS - 1; column++)
        check($sformatf("column %0d followed a lower scale down from %0d to %0d", column, codes[column],
                        column_code(column)), column_code(column) < codes[column]);
      check("saturated column still at 0", column_code(COLUMNS - 1) == 5'd0);
      scale[COLUMNS-1] = 1.0 + 0.015 * (((COLUMNS - 1) * 2) % 5 - 2);

      // restore: every column its own code, column 0 two codes off
      power_up(1.0, 1'b0, 5'd0);
      save_codes();
      trim_in = trim;
      trim_in[4:0] = codes[0] - 5'd2;
      trim_load = 1'b1;
      clear_restore();
      power_up_codes();
      check($sformatf("restore of column 0 two codes off reads %0d", restore_count[0]), away(restore_count[0], 74) > 1);
      check("column 0 searched again", searched);
      check_search("partial search after a restore");
      kept = 0;
      for (int column = 1; column < COLUMNS; column++) begin
        if (away(restore_count[column], 74) <= 1) begin
          kept++;
          check($sformatf("column %0d keeps its restored code %0d (now %0d)", column, codes[column], column_code(column)),
                column_code(column) == codes[column]);
        end
      end
      check($sformatf("%0d columns passed their restore check", kept), kept > 0);
      trim_load = 1'b0;
    end

    $display("%s bench: %0d failures, %0d unknown outputs after reset", NAME, failures, unknowns);
    finished = 1'b1;
  end

endmodule

module logic_tb;

  int   failures[2], unknowns[2];
  logic single_finished, bank_finished;

  logic_bench #(
      .COLUMNS(1),
      .NAME   ("single")
  ) single (
      .failures(failures[0]),
      .unknowns(unknowns[0]),
      .finished(single_finished)
  );

  logic_bench #(
      .COLUMNS(4),
      .NAME   ("bank")
  ) bank (
      .failures(failures[1]),
      .unknowns(unknowns[1]),
      .finished(bank_finished)
  );

  initial begin
    wait (single_finished && bank_finished);
    $display("bench_failures = %0d", failures[0] + failures[1]);
    $display("reset_unknowns = %0d", unknowns[0] + unknowns[1]);
    $finish;
  end

  // A bench that hangs counts as one more failure.
  initial begin
    #20_000_000;
    $display("logic bench timed out");
    $display("bench_failures = %0d", failures[0] + failures[1] + 1);
    $display("reset_unknowns = %0d", unknowns[0] + unknowns[1]);
    $fatal(1);
  end

endmodule
