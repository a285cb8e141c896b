// Lock-step comparison of caber_control at one column against the single-channel logic.
`timescale 1ns / 1ps

// Both versions share every input and one behavioural loop. The bank's extra inputs are
// driven at random, except length and selfref, which stay 0.
module lockstep_pair #(
    parameter int TRACK_SENSES = 1024,
    parameter int TRACK_CYCLES = 2 ** 20
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       trim_load,
    input  logic [4:0] trim_in,
    input  logic       write_done,
    input  logic [6:0] threshold,
    input  logic       random_q,
    input  real        chance,
    input  real        input_mv,
    input  real        gain,
    output int         mismatches,
    output int         senses,
    output int         tracking_senses,
    output int         restores
);

  logic       q = 1'b0;
  logic [8:0] count;
  logic [4:0] trim;
  logic       ready, cal, rst_int, write_p, write_error, bit_valid;
  logic [0:0] write_ap, bits;

  logic [7:0] single_count;
  logic [4:0] single_trim;
  logic       single_ready, single_cal, single_rst_int;

  caber_control #(
      .TRACK_SENSES(TRACK_SENSES),
      .TRACK_CYCLES(TRACK_CYCLES)
  ) bank (
      .clk,
      .rst_n,
      .start,
      .length   (2'd0),
      .selfref  (1'b0),
      .threshold,
      .trim_load,
      .trim_in,
      .q,
      .count,
      .trim,
      .ready,
      .cal,
      .rst_int,
      .write_p,
      .write_ap,
      .write_done,
      .write_error,
      .bits,
      .bit_valid
  );

  caber_control_single #(
      .TRACK_SENSES(TRACK_SENSES),
      .TRACK_CYCLES(TRACK_CYCLES)
  ) single (
      .clk,
      .rst_n,
      .start,
      .trim_load,
      .trim_in,
      .q,
      .count  (single_count),
      .trim   (single_trim),
      .ready  (single_ready),
      .cal    (single_cal),
      .rst_int(single_rst_int)
  );

  // behavioural loop, as in the logic bench
  real integral = 0.0;

  function automatic real mean_decision(real vin, logic [4:0] code);
    return (20.7 * gain * vin + 51.8 * (36.0 + code) / 49.0) / (518.0 * (36.0 + code) / 49.0);
  endfunction

  always @(posedge clk) begin
    if (rst_int) integral = 0.5;
    else integral = integral + mean_decision(cal ? 16.0 : input_mv, trim) - (q ? 1.0 : 0.0);
    q <= #2 random_q ? $urandom_range(999) < chance * 1000.0 : integral > 0.0;
  end

  // Outputs and the internals that the channel host reads are compared after every edge.
  initial begin
    mismatches = 0;
    senses = 0;
    tracking_senses = 0;
    restores = 0;
  end

  task automatic compare(input string edge_name);
    logic same;
    same = {count, trim, ready, cal, rst_int} === {1'b0, single_count, single_trim, single_ready, single_cal, single_rst_int}
           && {write_p, write_ap, write_error, bits, bit_valid} === 5'b0
           && bank.last_count === {1'b0, single.last_count}
           && bank.sense_done === single.sense_done
           && bank.sensing === single.sensing
           && (bank.state == bank.TRACK) === (single.state == single.TRACK)
           && (bank.state == bank.RESTORE) === (single.state == single.RESTORE)
           && (bank.state == bank.SEARCH) === (single.state == single.SEARCH);
    if (!same) begin
      mismatches++;
      if (mismatches <= 10)
        $display("mismatch after the %s edge at %0t: count %0d/%0d trim %0d/%0d ready %b/%b cal %b/%b rst_int %b/%b",
                 edge_name, $time, count, single_count, trim, single_trim, ready, single_ready, cal, single_cal,
                 rst_int, single_rst_int);
    end
  endtask

  always @(posedge clk) begin
    #1 compare("rising");
    if (rst_n && single.sense_done) begin
      senses++;
      if (single.state == single.TRACK) tracking_senses++;
      if (single.state == single.RESTORE) restores++;
    end
  end

  always @(negedge clk) #1 compare("falling");
  always @(rst_n) #0.5 compare("reset");

endmodule

module lockstep_tb;

  localparam real PERIOD = 10.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       trim_load = 1'b0;
  logic [4:0] trim_in = 5'd0;
  logic       write_done = 1'b0;
  logic [6:0] threshold = 7'd0;
  logic       random_q = 1'b0;
  real        chance = 0.5;
  real        input_mv = 10.0;
  real        gain = 1.0;

  int mismatches[2], senses[2], tracking_senses[2], restores[2];

  always #(PERIOD / 2) clk = ~clk;

  // the defaults, and tracking after 3 user senses or 2500 cycles
  lockstep_pair standard (
      .clk, .rst_n, .start, .trim_load, .trim_in, .write_done, .threshold, .random_q, .chance,
      .input_mv, .gain, .mismatches(mismatches[0]), .senses(senses[0]),
      .tracking_senses(tracking_senses[0]), .restores(restores[0])
  );

  lockstep_pair #(
      .TRACK_SENSES(3),
      .TRACK_CYCLES(2500)
  ) tracking (
      .clk, .rst_n, .start, .trim_load, .trim_in, .write_done, .threshold, .random_q, .chance,
      .input_mv, .gain, .mismatches(mismatches[1]), .senses(senses[1]),
      .tracking_senses(tracking_senses[1]), .restores(restores[1])
  );

  // unused inputs of the bank toggle at random throughout
  always @(posedge clk) begin
    write_done <= #3 $urandom_range(1);
    threshold  <= #3 7'($urandom);
  end

  wire ready_either = standard.ready && tracking.ready;

  // The channel host's sequences: reset held, then starts one cycle after each ready with
  // a gap of 0 to IDLE_CYCLES, some at long gaps and some inside the busy period.
  task automatic run_host(input int hold, input int reads, input int gap);
    repeat (hold) @(posedge clk);
    rst_n <= 1'b1;
    for (int read = 0; read < reads; read++) begin
      wait (ready_either);
      repeat (3 + gap) @(posedge clk);
      start <= 1'b1;
      @(posedge clk) start <= 1'b0;
      @(posedge clk);
    end
    wait (ready_either);
  endtask

  task automatic power_down(input logic load, input logic [4:0] code);
    @(negedge clk);
    #3 rst_n = 1'b0;
    trim_load = load;
    trim_in = code;
    repeat (4) @(posedge clk);
  endtask

  int run;
  int wait_cycles;

  initial begin
    // the host's four sequences and the restore at a few codes, on the behavioural loop
    run_host(560, 9, 0);
    power_down(1'b0, 5'd0);
    run_host(100, 2, 2000);
    power_down(1'b0, 5'd0);
    run_host(100, 0, 0);
    power_down(1'b0, 5'd0);
    run_host(100, 1, 300);
    for (int code = 10; code < 20; code += 3) begin
      power_down(1'b1, 5'(code));
      run_host(100, 4, 0);
    end

    // drifting scale with tracking due by senses and by cycles
    power_down(1'b0, 5'd0);
    run_host(100, 0, 0);
    for (int read = 0; read < 60; read++) begin
      gain = 0.85 + 0.005 * read;
      input_mv = 5.0 + (read % 7) * 2.0;
      run_host(0, 1, read % 5 == 0 ? 3000 : read % 3);
    end

    // tracking due by cycles at the defaults
    run_host(0, 2, 1_050_000);

    // random loops, random codes, starts at random and resets at random instants
    for (run = 0; run < 120; run++) begin
      random_q = run % 3 == 0;
      chance   = $urandom_range(1000) / 1000.0;
      gain     = 0.5 + $urandom_range(1500) / 1000.0;
      input_mv = $urandom_range(25000) / 1000.0;
      power_down($urandom_range(1), 5'($urandom));
      #($urandom_range(9)) rst_n = 1'b1;
      wait_cycles = $urandom_range(9000, 100);
      repeat (wait_cycles) begin
        @(negedge clk);
        start = $urandom_range(99) < 3;
        if ($urandom_range(999) == 0) input_mv = $urandom_range(25000) / 1000.0;
      end
      start = 1'b0;
    end

    $display("lockstep senses = %0d and %0d, tracking senses %0d and %0d, restore checks %0d and %0d",
             senses[0], senses[1], tracking_senses[0], tracking_senses[1], restores[0], restores[1]);
    $display("lockstep_mismatches = %0d", mismatches[0] + mismatches[1]);
    $finish;
  end

  initial begin
    #400_000_000;
    $display("lockstep bench timed out");
    $fatal(1);
  end

endmodule
