// Host side of the channel testbench: the logic under test plus the sequence a user would drive.
`timescale 1ns / 1ps

module channel_host #(
    parameter int RESET_HOLD  = 100,
    parameter int READS       = 5,
    parameter int STEP_CELLS  = 1,
    parameter int IDLE_CYCLES = 0,
    parameter int TRIM_LOAD   = 0,
    parameter int TRIM_IN     = 0
) (
    input  logic       clk,
    input  logic       q,
    output logic       cal,
    output logic       rst_int,
    output logic [4:0] trim,
    output logic       ready,
    output logic [7:0] count,
    output logic [1:0] cell_select,
    output logic       strobe
);

  logic       rst_n;
  logic       start;
  logic [15:0] hold;
  logic [15:0] idle;
  logic [2:0] phase;
  logic [2:0] reads;
  logic       ready_seen;
  logic       ready_once;
  logic [8:0] control_count;
  logic       write_p, write_error, bit_valid;
  logic [0:0] write_ap, bits;
  int         senses;

  caber_control control (
      .clk,
      .rst_n,
      .start,
      .length    (2'd0),
      .selfref   (1'b0),
      .threshold (7'd0),
      .trim_load (TRIM_LOAD != 0),
      .trim_in   (5'(TRIM_IN)),
      .q,
      .count     (control_count),
      .trim,
      .ready,
      .cal,
      .rst_int,
      .write_p,
      .write_ap,
      .write_done(1'b0),
      .write_error,
      .bits,
      .bit_valid
  );

  // The restore check raises no ready of its own, so with TRIM_LOAD count shows the
  // logic's last sensed count until the first ready, and the check's count can be read.
  // The harness takes 8 bits, which hold any count at the 1 us length used here.
  assign count = TRIM_LOAD != 0 && !(ready || ready_once) ? control.last_count[0][7:0] : control_count[7:0];

  initial begin
    hold        = '0;
    idle        = '0;
    rst_n       = 1'b0;
    start       = 1'b0;
    cell_select = 2'd0;
    strobe      = 1'b0;
    phase       = '0;
    reads       = '0;
    ready_seen  = 1'b0;
    ready_once  = 1'b0;
    senses      = 0;
  end

  // A line as each sense ends, so a long run can be followed in its log. The count and
  // the code are read the cycle after sense_done, before the logic moves the code.
  function automatic string sense_kind();
    if (control.state == control.TRACK) return "tracking";
    if (control.state == control.RESTORE) return "restore check";
    if (control.cal) return "search";
    case (cell_select)
      2'd0: return "P 200k";
      2'd1: return "AP 260k";
      2'd2: return "P 100k";
      default: return "AP 130k";
    endcase
  endfunction

  always @(posedge clk) begin
    if (rst_n && control.sense_done) begin
      senses = senses + 1;
      $display("sense %0d, %s: count %0d, trim %0d, %.2f us", senses, sense_kind(), control.last_count,
               trim, $realtime / 1000.0);
      $fflush;
    end
    if (rst_n && ready && !ready_once) begin
      $display("ready: trim %0d kept, reference count %0d, %.2f us", trim, control_count, $realtime / 1000.0);
      $fflush;
    end
  end

  // Reset is held after power-up. Each time ready rises the count is strobed, and
  // the next cell (P 200k, AP 260k, P 100k, AP 130k) is selected and started, until
  // READS counts (the search's among them) have been strobed. Without STEP_CELLS the
  // cell stays P 200k, and the last sense waits IDLE_CYCLES before its start.
  always @(posedge clk) begin
    if (!rst_n) begin
      hold <= hold + 16'd1;
      if (hold == RESET_HOLD[15:0]) begin
        rst_n <= 1'b1;
        $display("reset released, %.2f us", $realtime / 1000.0);
        $fflush;
      end
    end else begin
      start      <= 1'b0;
      ready_seen <= ready;
      if (ready) ready_once <= 1'b1;
      case (phase)
        3'd0: if (ready && !ready_seen) phase <= 3'd1;
        3'd1: phase <= 3'd2;
        3'd2: begin
          strobe <= 1'b1;
          reads  <= reads + 3'd1;
          phase  <= 3'd3;
        end
        3'd3: begin
          strobe <= 1'b0;
          if (STEP_CELLS != 0 && reads > 3'd1 && reads < 3'd5) cell_select <= cell_select + 2'd1;
          idle  <= '0;
          phase <= 3'd4;
        end
        3'd4: begin
          idle <= idle + 16'd1;
          if (reads + 3'd1 < READS[2:0] || idle >= IDLE_CYCLES[15:0]) begin
            start <= reads < READS[2:0];
            phase <= 3'd0;
          end
        end
        default: phase <= 3'd0;
      endcase
    end
  end

endmodule
