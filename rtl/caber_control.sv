// Sense counter, start-up trim search and background tracking of the caber-read channel.
// A sense holds the integrators in reset for 8 cycles, lets the loop settle for 50 and
// counts the comparator's decisions over the next 100, so the count is the decimated output.
// After reset the trim code is found by a 5-step binary search on the reference plus one
// sense of the neighbouring code, or restored from trim_in and checked by one reference sense.
// Because the scale drifts with temperature, a reference sense falls due after TRACK_SENSES
// user senses or TRACK_CYCLES cycles, runs at the next start ahead of the user's sense, and
// moves the code one step whenever it reads outside TRACK_LOW to TRACK_HIGH.
// Every output comes straight from a flip-flop, so the integrator reset never glitches.
`timescale 1ns / 1ps

module caber_control #(
    parameter int RESET_CYCLES  = 8,
    parameter int WARMUP_CYCLES = 50,
    parameter int COUNT_CYCLES  = 100,
    parameter int TARGET        = 74,
    parameter int RESTORE_SLACK = 1,
    parameter int TRACK_SENSES  = 1024,
    parameter int TRACK_CYCLES  = 2 ** 20,
    parameter int TRACK_LOW     = 72,
    parameter int TRACK_HIGH    = 76
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       trim_load,
    input  logic [4:0] trim_in,
    input  logic       q,
    output logic [7:0] count,
    output logic [4:0] trim,
    output logic       ready,
    output logic       cal,
    output logic       rst_int
);

  localparam int SENSE_CYCLES = RESET_CYCLES + WARMUP_CYCLES + COUNT_CYCLES;
  localparam int SENSE_BITS   = $clog2(TRACK_SENSES + 1);
  localparam int CYCLE_BITS   = $clog2(TRACK_CYCLES + 1);

  typedef enum logic [2:0] {
    BOOT,
    SEARCH,
    NEIGHBOUR,
    RESTORE,
    IDLE,
    TRACK,
    USER
  } state_t;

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

  // The comparator decides on the rising edge, so its decision is taken half a
  // period later, when it has settled for both the feedback and the counter.
  logic q_sample;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) q_sample <= 1'b0;
    else q_sample <= q;
  end

  // sense sequencer
  state_t      state;
  logic        sensing;
  logic [7:0]  cycle;
  logic [6:0]  tally;
  logic        sense_done;
  logic [7:0]  last_count;

  // search registers
  logic [2:0]  bit_index;
  logic [4:0]  saved_code;
  logic [7:0]  saved_count;

  wire         counting = sensing && cycle > RESET_CYCLES + WARMUP_CYCLES;
  wire  [7:0]  sensed = {1'b0, tally} + {7'd0, counting & q_sample};
  wire         begin_sense;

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
        cycle   <= cycle + 8'd1;
        rst_int <= cycle + 8'd1 < RESET_CYCLES;
        if (counting) tally <= sensed[6:0];
        if (cycle == SENSE_CYCLES[7:0]) begin
          sensing    <= 1'b0;
          sense_done <= 1'b1;
          last_count <= sensed;
          rst_int    <= 1'b1;
        end
      end
    end
  end

  // sequencer
  function automatic logic [7:0] distance(input logic [7:0] value);
    return value >= TARGET ? value - TARGET[7:0] : TARGET[7:0] - value;
  endfunction

  wire searching = state == SEARCH || state == NEIGHBOUR || state == RESTORE;
  wire closer    = distance(last_count) < distance(saved_count)
                   || distance(last_count) == distance(saved_count) && trim < saved_code;

  // A user sense that follows a tracking sense begins on the cycle after it, from USER.
  assign begin_sense = state == IDLE && start
                       || (searching || state == TRACK || state == USER) && !sensing && !sense_done;

  // Both tracking counts restart at every trim event (the end of the search or restore, or
  // a tracking sense), because they are held at zero in every state but IDLE and USER.
  logic [SENSE_BITS-1:0] user_senses;
  logic [CYCLE_BITS-1:0] elapsed;

  wire senses_due = user_senses == TRACK_SENSES[SENSE_BITS-1:0];
  wire cycles_due = elapsed == TRACK_CYCLES[CYCLE_BITS-1:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      user_senses <= '0;
      elapsed     <= '0;
    end else if (state != IDLE && state != USER) begin
      user_senses <= '0;
      elapsed     <= '0;
    end else begin
      if (state == USER && sense_done && !senses_due) user_senses <= user_senses + 1'b1;
      if (!cycles_due) elapsed <= elapsed + 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= BOOT;
      bit_index   <= 3'd4;
      saved_code  <= '0;
      saved_count <= '0;
      trim        <= 5'b10000;
      count       <= '0;
      ready       <= 1'b0;
      cal         <= 1'b0;
    end else if (!rst_sync) begin
      state <= BOOT;
    end else begin
      case (state)
        BOOT: begin
          cal       <= 1'b1;
          bit_index <= 3'd4;
          if (trim_load) begin
            trim  <= trim_in;
            state <= RESTORE;
          end else begin
            trim  <= 5'b10000;
            state <= SEARCH;
          end
        end

        // A higher code gives more feedback current and a lower count, so a
        // count at or above the target keeps the bit. After bit 0 the code c
        // with the last count at or above the target and c + 1 are known, and
        // whichever of them was not sensed last is sensed next.
        SEARCH: if (sense_done) begin
          if (bit_index != 3'd0) begin
            trim      <= (last_count >= TARGET ? trim : trim & ~(5'd1 << bit_index))
                         | 5'd1 << (bit_index - 3'd1);
            bit_index <= bit_index - 3'd1;
          end else begin
            saved_code  <= trim;
            saved_count <= last_count;
            if (last_count >= TARGET ? trim == 5'd31 : trim == 5'd0) begin
              state <= IDLE;
              cal   <= 1'b0;
              ready <= 1'b1;
              count <= last_count;
            end else begin
              trim  <= last_count >= TARGET ? trim + 5'd1 : trim - 5'd1;
              state <= NEIGHBOUR;
            end
          end
        end

        NEIGHBOUR: if (sense_done) begin
          state <= IDLE;
          cal   <= 1'b0;
          ready <= 1'b1;
          count <= closer ? last_count : saved_count;
          trim  <= closer ? trim : saved_code;
        end

        // A restored code is kept only while the reference still reads near the
        // target, because the scale drifts with temperature.
        RESTORE: if (sense_done) begin
          if (distance(last_count) <= RESTORE_SLACK) begin
            state <= IDLE;
            cal   <= 1'b0;
            ready <= 1'b1;
            count <= last_count;
          end else begin
            trim  <= 5'b10000;
            state <= SEARCH;
          end
        end

        IDLE: if (start) begin
          ready <= 1'b0;
          if (senses_due || cycles_due) begin
            state <= TRACK;
            cal   <= 1'b1;
          end else begin
            state <= USER;
          end
        end

        // A count below the window steps the code down, because a lower code gives less
        // Ispan and a higher count. The code saturates at 0 and 31, and count is kept.
        TRACK: if (sense_done) begin
          state <= USER;
          cal   <= 1'b0;
          if (last_count < TRACK_LOW && trim != 5'd0) trim <= trim - 5'd1;
          else if (last_count > TRACK_HIGH && trim != 5'd31) trim <= trim + 5'd1;
        end

        USER: if (sense_done) begin
          state <= IDLE;
          ready <= 1'b1;
          count <= last_count;
        end

        default: state <= BOOT;
      endcase
    end
  end

endmodule
