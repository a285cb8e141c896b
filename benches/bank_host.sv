// Host of the two-column bank runs: the logic, the array's cells and write driver, and the reads a user drives.
// With READS set it runs a self-referenced read of each spread bank, the small bank's at 2 us and the
// large bank's at 1 us; without, a 1 us and a 4 us sense of nominal cells.
`timescale 1ns / 1ps

module bank_host #(
    parameter int TRIM_IN     = 11,
    parameter int READS       = 1,
    parameter int WRITE_DELAY = 5
) (
    input  logic       clk,
    input  logic [1:0] q,
    output logic       cal,
    output logic       rst_int,
    output logic [9:0] trim,
    output logic       ready,
    output logic [1:0] ap,
    output logic [1:0] bank,
    output logic [1:0] writing,
    output logic       window
);

  localparam int COLUMNS = 2;
  localparam int RESET_HOLD = 10;

  // bank 0 and 1 hold the spread cells of the small and the large bank, bank 2 nominal small cells
  localparam logic [1:0] SMALL = 2'd0, LARGE = 2'd1, NOMINAL = 2'd2;

  typedef enum logic [3:0] {
    POWER_UP,
    RESTORE,
    READ_SMALL,
    READ_LARGE,
    PLAIN,
    LONG,
    DONE
  } step_t;

  logic        rst_n;
  logic        start;
  logic [1:0]  length;
  logic        selfref;
  logic [6:0]  threshold;
  logic        write_p, write_done, write_error, bit_valid;
  logic [1:0]  write_ap, bits;
  logic [17:0] count;
  logic        ready_seen;
  step_t       step;
  int          hold;
  int          cycles;

  caber_control #(
      .COLUMNS(COLUMNS)
  ) control (
      .clk,
      .rst_n,
      .start,
      .length,
      .selfref,
      .threshold,
      .trim_load (1'b1),
      .trim_in   ({5'(TRIM_IN), 5'(TRIM_IN)}),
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

  // array: one cell a column in each bank, 1 for AP
  logic [1:0] state [3];
  logic [1:0] original [3];

  initial begin
    original[SMALL]   = 2'b10;
    original[LARGE]   = 2'b01;
    original[NOMINAL] = 2'b10;
    for (int which = 0; which < 3; which++) state[which] = original[which];
  end

  assign ap = state[bank];

  // A write drives the bitline of every column it writes and sets the cell once the array
  // acknowledges, WRITE_DELAY cycles after the request.
  int  write_cycles;
  wire requested = write_p || |write_ap;

  assign writing = write_p ? 2'b11 : write_ap;

  always @(posedge clk) begin
    if (!requested) begin
      write_cycles <= 0;
      write_done   <= 1'b0;
    end else begin
      write_cycles <= write_cycles + 1;
      if (write_cycles == WRITE_DELAY) begin
        write_done <= 1'b1;
        if (write_p) state[bank] <= 2'b00;
        else state[bank] <= state[bank] | write_ap;
      end
    end
  end

  // checks and figures
  int bit_errors = 0;
  int cells_changed = 0;
  int write_errors = 0;
  int plain_count [2];
  int long_count [2];

  task automatic check_read(input logic [1:0] which);
    if (bits !== original[which]) bit_errors += $countones(bits ^ original[which]);
    if (state[which] !== original[which]) cells_changed += $countones(state[which] ^ original[which]);
    if (write_error !== 1'b0) write_errors += 1;
    $display("read of bank %0d: counts %0d and %0d, bits %b (cells %b), cells now %b, %.2f us", which,
             count[8:0], count[17:9], bits, original[which], state[which], $realtime / 1000.0);
    $fflush;
  endtask

  // sequence
  initial begin
    rst_n      = 1'b0;
    start      = 1'b0;
    length     = 2'd0;
    selfref    = 1'b0;
    threshold  = 7'd0;
    bank       = SMALL;
    step       = POWER_UP;
    hold       = 0;
    cycles     = 0;
    window     = 1'b0;
    ready_seen = 1'b0;
  end

  always @(posedge clk) begin
    ready_seen <= ready;
    start      <= 1'b0;
    cycles     <= cycles + 1;

    case (step)
      POWER_UP: begin
        hold <= hold + 1;
        if (hold == RESET_HOLD) begin
          rst_n <= 1'b1;
          step  <= RESTORE;
        end
      end

      RESTORE: if (ready && !ready_seen) begin
        $display("ready: trims %0d and %0d, reference counts %0d and %0d, %.2f us", trim[4:0], trim[9:5],
                 count[8:0], count[17:9], $realtime / 1000.0);
        $fflush;
        start <= 1'b1;
        if (READS != 0) begin
          bank      <= SMALL;
          selfref   <= 1'b1;
          length    <= 2'd1;
          threshold <= 7'd7;
          step      <= READ_SMALL;
        end else begin
          bank   <= NOMINAL;
          cycles <= 0;
          step   <= PLAIN;
        end
      end

      // the large bank's gap is twice the small bank's, so its read runs at 1 us
      READ_SMALL: if (ready && !ready_seen) begin
        check_read(SMALL);
        bank      <= LARGE;
        length    <= 2'd0;
        threshold <= 7'd4;
        start     <= 1'b1;
        step      <= READ_LARGE;
      end

      READ_LARGE: if (ready && !ready_seen) begin
        check_read(LARGE);
        step <= DONE;
        $display("bit_errors = %0d", bit_errors);
        $display("cells_changed = %0d", cells_changed);
        $display("write_errors = %0d", write_errors);
        $fflush;
      end

      // the window covers the counted microsecond of the plain sense
      PLAIN: begin
        window <= cycles >= 60 && cycles < 160;
        if (ready && !ready_seen) begin
          plain_count[0] = count[8:0];
          plain_count[1] = count[17:9];
          length <= 2'd2;
          start  <= 1'b1;
          step   <= LONG;
        end
      end

      LONG: if (ready && !ready_seen) begin
        long_count[0] = count[8:0];
        long_count[1] = count[17:9];
        step <= DONE;
        $display("count_1us_p200k = %0d", plain_count[0]);
        $display("count_1us_ap260k = %0d", plain_count[1]);
        $display("count_4us_p200k = %0d", long_count[0]);
        $display("count_4us_ap260k = %0d", long_count[1]);
        $display("gap_4us_counts = %0d", long_count[0] - long_count[1]);
        $fflush;
      end

      default: ;
    endcase
  end

endmodule
