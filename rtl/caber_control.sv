// Sense sequencer, trim search, tracking and self-referenced read for a bank of caber-read
// columns that share one clock, one cal and one integrator reset, with a counter per column.
// After reset every column searches or restores its own trim code on the reference, all at
// once, and a user sense counts each column's decisions over 100, 200 or 400 cycles.
// A self-referenced read senses the cells (A), writes them all P, senses them again (B) and
// writes back AP to the columns whose count rose by the threshold or more.
`timescale 1ns / 1ps

module caber_control #(
    parameter int COLUMNS       = 1,
    parameter int RESET_CYCLES  = 8,
    parameter int WARMUP_CYCLES = 50,
    parameter int COUNT_CYCLES  = 100,
    parameter int TARGET        = 74,
    parameter int RESTORE_SLACK = 1,
    parameter int TRACK_SENSES  = 1024,
    parameter int TRACK_CYCLES  = 2 ** 20,
    parameter int TRACK_LOW     = 72,
    parameter int TRACK_HIGH    = 76,
    parameter int SETTLE_CYCLES = 20,
    parameter int WRITE_CYCLES  = 1000
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 start,
    input  logic [1:0]           length,
    input  logic                 selfref,
    input  logic [6:0]           threshold,
    input  logic                 trim_load,
    input  logic [5*COLUMNS-1:0] trim_in,
    input  logic [COLUMNS-1:0]   q,
    output logic [9*COLUMNS-1:0] count,
    output logic [5*COLUMNS-1:0] trim,
    output logic                 ready,
    output logic                 cal,
    output logic                 rst_int,
    output logic                 write_p,
    output logic [COLUMNS-1:0]   write_ap,
    input  logic                 write_done,
    output logic                 write_error,
    output logic [COLUMNS-1:0]   bits,
    output logic                 bit_valid
);

  localparam int LAST_CYCLE   = RESET_CYCLES + WARMUP_CYCLES + 4 * COUNT_CYCLES;
  localparam int CYCLE_BITS   = $clog2(LAST_CYCLE + 1);
  localparam int TALLY_BITS   = $clog2(4 * COUNT_CYCLES + 1);
  localparam int SENSE_BITS   = $clog2(TRACK_SENSES + 1);
  localparam int ELAPSED_BITS = $clog2(TRACK_CYCLES + 1);
  localparam int TIMER_BITS   = $clog2((SETTLE_CYCLES > WRITE_CYCLES ? SETTLE_CYCLES : WRITE_CYCLES) + 1);

  typedef enum logic [3:0] {
    BOOT,
    SEARCH,
    NEIGHBOUR,
    RESTORE,
    IDLE,
    TRACK,
    USER,
    SETTLE_A,
    SENSE_A,
    WRITE_P,
    SETTLE_B,
    SENSE_B,
    WRITE_AP,
    SETTLE_END
  } state_t;

  typedef logic [COLUMNS-1:0][8:0] counts_t;
  typedef logic [COLUMNS-1:0][4:0] codes_t;

  // registered outputs, a row per column
  counts_t count_out;
  codes_t  code;

  assign count = count_out;
  assign trim  = code;

  // reset release synchroniser
  logic rst_sync1, rst_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_sync1 <= 1'b0;
      rst_sync  <= 1'b0;
    end else begin
      rst_sync1 <= 1'b1;
      rst_sync  <= rst_sync1;
    end
  end

  // The comparators decide on the rising edge, so their decisions are taken half a
  // period later, when they have settled for both the feedback and the counter.
  logic [COLUMNS-1:0] q_sample;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) q_sample <= '0;
    else q_sample <= q;
  end

  // sense sequencer
  state_t                  state;
  logic                    sensing;
  logic [CYCLE_BITS-1:0]   cycle;
  logic [COLUMNS-1:0][TALLY_BITS-1:0] tally;
  logic                    sense_done;
  counts_t                 last_count;
  logic [TIMER_BITS-1:0]   timer;

  // length, selfref and threshold as taken at the accepted start
  logic [1:0]              span;
  logic                    self_referenced;
  logic [6:0]              ap_threshold;

  // search registers
  logic [2:0]         bit_index;
  codes_t             saved_code;
  counts_t            saved_count;
  logic [COLUMNS-1:0][9:0] saved_low, saved_high;
  logic [COLUMNS-1:0] stepped;
  logic [COLUMNS-1:0] held;

  // each column's count A plus the threshold, and the acknowledge a cycle ago
  logic [COLUMNS-1:0][9:0] ap_limit;
  logic                    write_done_last;

  // Search and tracking senses always count COUNT_CYCLES decisions. A user sense counts
  // 1, 2 or 4 times that, and length 3 is taken as 2 because only span[1] is decoded then.
  wire user_sense = state == USER || state == SENSE_A || state == SENSE_B;
  wire [CYCLE_BITS-1:0] end_cycle =
      !user_sense ? CYCLE_BITS'(RESET_CYCLES + WARMUP_CYCLES + COUNT_CYCLES)
      : span[1]   ? CYCLE_BITS'(RESET_CYCLES + WARMUP_CYCLES + 4 * COUNT_CYCLES)
      : span[0]   ? CYCLE_BITS'(RESET_CYCLES + WARMUP_CYCLES + 2 * COUNT_CYCLES)
      :             CYCLE_BITS'(RESET_CYCLES + WARMUP_CYCLES + COUNT_CYCLES);

  wire counting = sensing && cycle > RESET_CYCLES + WARMUP_CYCLES;
  wire begin_sense;

  // rst_int is registered with the cycle count it belongs to: high while idle and for
  // the first RESET_CYCLES cycles of a sense, low until the sense ends.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sensing    <= 1'b0;
      cycle      <= '0;
      tally      <= '0;
      sense_done <= 1'b0;
      last_count <= '0;
      rst_int    <= 1'b1;
    end else begin
      sense_done <= 1'b0;
      if (!rst_sync) begin
        sensing <= 1'b0;
        rst_int <= 1'b1;
      end else if (begin_sense) begin
        sensing <= 1'b1;
        cycle   <= '0;
        tally   <= '0;
        rst_int <= 1'b1;
      end else if (sensing) begin
        cycle   <= cycle + 1'b1;
        rst_int <= cycle + 1'b1 < RESET_CYCLES;
        for (int column = 0; column < COLUMNS; column++) begin
          if (counting) tally[column] <= tally[column] + q_sample[column];
          if (cycle == end_cycle) last_count[column] <= 9'(tally[column] + q_sample[column]);
        end
        if (cycle == end_cycle) begin
          sensing    <= 1'b0;
          sense_done <= 1'b1;
          rst_int    <= 1'b1;
        end
      end
    end
  end

  // sequencer
  // A higher code gives more feedback current and a lower count, so a count at or above
  // the target keeps the bit.
  function automatic logic [4:0] search_step(input logic [4:0] value, input logic [8:0] reference,
                                             input logic [2:0] index);
    return (reference >= TARGET ? value : value & ~(5'd1 << index)) | 5'd1 << (index - 3'd1);
  endfunction

  function automatic logic at_end(input logic [4:0] value, input logic [8:0] reference);
    return reference >= TARGET ? value == 5'd31 : value == 5'd0;
  endfunction

  // The neighbour's count is closer to the target when it lies inside the window that the
  // first count and its mirror about the target span, and ties go to the lower code. The
  // window is registered with the first count to keep a subtraction off this path.
  logic [COLUMNS-1:0] closer, restored, edge_code, read_ap;

  always_comb begin
    for (int column = 0; column < COLUMNS; column++) begin
      closer[column] = {1'b0, last_count[column]} > saved_low[column] && {1'b0, last_count[column]} < saved_high[column]
                       || ({1'b0, last_count[column]} == saved_low[column] || {1'b0, last_count[column]} == saved_high[column])
                          && code[column] < saved_code[column];
      restored[column]  = last_count[column] >= TARGET - RESTORE_SLACK && last_count[column] <= TARGET + RESTORE_SLACK;
      edge_code[column] = held[column] || at_end(code[column], last_count[column]);
      read_ap[column]   = {1'b0, last_count[column]} >= ap_limit[column];
    end
  end

  wire searching = state == SEARCH || state == NEIGHBOUR || state == RESTORE;
  wire settling  = state == SETTLE_A || state == SETTLE_B;
  wire settled   = timer == TIMER_BITS'(SETTLE_CYCLES - 1);
  wire write_end = timer == TIMER_BITS'(WRITE_CYCLES - 1);
  wire acknowledged = write_done && !write_done_last;

  // Both tracking counts restart at every trim event (the end of the search or restore, or
  // a tracking sense), because they are held at zero through those states.
  logic [SENSE_BITS-1:0]   user_senses;
  logic [ELAPSED_BITS-1:0] elapsed;

  wire senses_due   = user_senses == TRACK_SENSES[SENSE_BITS-1:0];
  wire cycles_due   = elapsed == TRACK_CYCLES[ELAPSED_BITS-1:0];
  wire tracking_due = senses_due || cycles_due;
  wire trim_event   = state == BOOT || searching || state == TRACK;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      user_senses <= '0;
      elapsed     <= '0;
    end else if (trim_event) begin
      user_senses <= '0;
      elapsed     <= '0;
    end else begin
      if (user_sense && sense_done && !senses_due) user_senses <= user_senses + 1'b1;
      if (!cycles_due) elapsed <= elapsed + 1'b1;
    end
  end

  // A user sense that follows a tracking sense begins on the cycle after it, from USER.
  // Senses A and B begin as their settling ends, on the edge where cal falls.
  assign begin_sense = state == IDLE && start && (!selfref || tracking_due)
                       || (searching || state == TRACK || state == USER) && !sensing && !sense_done
                       || settling && settled;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) write_done_last <= 1'b0;
    else write_done_last <= write_done;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= BOOT;
      bit_index       <= 3'd4;
      saved_code      <= '0;
      saved_count     <= '0;
      saved_low       <= '0;
      saved_high      <= '0;
      stepped         <= '0;
      held            <= '0;
      code            <= {COLUMNS{5'b10000}};
      count_out       <= '0;
      ready           <= 1'b0;
      cal             <= 1'b0;
      span            <= '0;
      self_referenced <= 1'b0;
      timer           <= '0;
      ap_threshold    <= '0;
      ap_limit        <= '0;
      write_p         <= 1'b0;
      write_ap        <= '0;
      write_error     <= 1'b0;
      bits            <= '0;
      bit_valid       <= 1'b0;
    end else if (!rst_sync) begin
      state <= BOOT;
    end else begin
      if (settling || state == SETTLE_END || state == WRITE_P || state == WRITE_AP) timer <= timer + 1'b1;

      case (state)
        BOOT: begin
          cal       <= 1'b1;
          bit_index <= 3'd4;
          held      <= '0;
          if (trim_load) begin
            code  <= trim_in;
            state <= RESTORE;
          end else begin
            code  <= {COLUMNS{5'b10000}};
            state <= SEARCH;
          end
        end

        // After bit 0 each column knows its code c with the last count at or above the target
        // and c + 1, and senses whichever of them it did not sense last. Columns at an end of
        // the code, or held from the restore, sense again at their own code and keep it.
        SEARCH: if (sense_done) begin
          if (bit_index != 3'd0) begin
            for (int column = 0; column < COLUMNS; column++)
              if (!held[column]) code[column] <= search_step(code[column], last_count[column], bit_index);
            bit_index <= bit_index - 3'd1;
          end else begin
            saved_code  <= code;
            saved_count <= last_count;
            for (int column = 0; column < COLUMNS; column++) begin
              saved_low[column]  <= last_count[column] >= TARGET ? 10'(2 * TARGET) - last_count[column] : 10'(last_count[column]);
              saved_high[column] <= last_count[column] >= TARGET ? 10'(last_count[column]) : 10'(2 * TARGET) - last_count[column];
            end
            stepped     <= ~edge_code;
            if (&edge_code) begin
              state     <= IDLE;
              cal       <= 1'b0;
              ready     <= 1'b1;
              count_out <= last_count;
            end else begin
              for (int column = 0; column < COLUMNS; column++)
                if (!edge_code[column])
                  code[column] <= last_count[column] >= TARGET ? code[column] + 5'd1 : code[column] - 5'd1;
              state <= NEIGHBOUR;
            end
          end
        end

        NEIGHBOUR: if (sense_done) begin
          state <= IDLE;
          cal   <= 1'b0;
          ready <= 1'b1;
          for (int column = 0; column < COLUMNS; column++) begin
            if (stepped[column] && closer[column]) begin
              count_out[column] <= last_count[column];
            end else begin
              count_out[column] <= saved_count[column];
              code[column]      <= saved_code[column];
            end
          end
        end

        // A restored code is kept only while the reference still reads near the target,
        // because the scale drifts with temperature. Only the columns that miss search again,
        // while the others hold their code, so the search still takes six senses.
        RESTORE: if (sense_done) begin
          if (&restored) begin
            state     <= IDLE;
            cal       <= 1'b0;
            ready     <= 1'b1;
            count_out <= last_count;
          end else begin
            held  <= restored;
            state <= SEARCH;
            for (int column = 0; column < COLUMNS; column++)
              if (!restored[column]) code[column] <= 5'b10000;
          end
        end

        IDLE: if (start) begin
          ready           <= 1'b0;
          write_error     <= 1'b0;
          bit_valid       <= 1'b0;
          span            <= length;
          ap_threshold    <= threshold;
          self_referenced <= selfref;
          timer           <= '0;
          if (tracking_due) begin
            state <= TRACK;
            cal   <= 1'b1;
          end else if (selfref) begin
            state <= SETTLE_A;
            cal   <= 1'b1;
          end else begin
            state <= USER;
          end
        end

        // A count below the window steps the code down, because a lower code gives less
        // Ispan and a higher count. The code saturates at 0 and 31, and count is kept.
        TRACK: if (sense_done) begin
          timer <= '0;
          if (self_referenced) begin
            state <= SETTLE_A;
          end else begin
            state <= USER;
            cal   <= 1'b0;
          end
          for (int column = 0; column < COLUMNS; column++) begin
            if (last_count[column] < TRACK_LOW && code[column] != 5'd0) code[column] <= code[column] - 5'd1;
            else if (last_count[column] > TRACK_HIGH && code[column] != 5'd31) code[column] <= code[column] + 5'd1;
          end
        end

        USER: if (sense_done) begin
          state     <= IDLE;
          ready     <= 1'b1;
          count_out <= last_count;
        end

        // Every write and its settling keep cal and rst_int high, so the bitline's excursion
        // never reaches int1, and cal falls on the edge where sense A or B begins.
        SETTLE_A: if (settled) begin
          state <= SENSE_A;
          cal   <= 1'b0;
        end

        SENSE_A: if (sense_done) begin
          state       <= WRITE_P;
          cal         <= 1'b1;
          write_p     <= 1'b1;
          timer       <= '0;
          for (int column = 0; column < COLUMNS; column++)
            ap_limit[column] <= {1'b0, last_count[column]} + {3'b000, ap_threshold};
        end

        // write_done is taken on its rising edge while the request is out, so an acknowledge
        // left high from before the request never ends a write.
        WRITE_P: begin
          if (acknowledged) begin
            state   <= SETTLE_B;
            write_p <= 1'b0;
            timer   <= '0;
          end else if (write_end) begin
            state       <= IDLE;
            write_p     <= 1'b0;
            write_error <= 1'b1;
            cal         <= 1'b0;
            ready       <= 1'b1;
          end
        end

        SETTLE_B: if (settled) begin
          state <= SENSE_B;
          cal   <= 1'b0;
        end

        SENSE_B: if (sense_done) begin
          count_out <= last_count;
          bits      <= read_ap;
          bit_valid <= 1'b1;
          timer     <= '0;
          if (|read_ap) begin
            state    <= WRITE_AP;
            cal      <= 1'b1;
            write_ap <= read_ap;
          end else begin
            state <= IDLE;
            ready <= 1'b1;
          end
        end

        WRITE_AP: begin
          if (acknowledged) begin
            state    <= SETTLE_END;
            write_ap <= '0;
            timer    <= '0;
          end else if (write_end) begin
            state       <= IDLE;
            write_ap    <= '0;
            write_error <= 1'b1;
            cal         <= 1'b0;
            ready       <= 1'b1;
          end
        end

        // The bitline settles after the write-back before ready rises, so a sense started at
        // once finds it at its read level.
        SETTLE_END: if (settled) begin
          state <= IDLE;
          cal   <= 1'b0;
          ready <= 1'b1;
        end

        default: state <= BOOT;
      endcase
    end
  end

endmodule
