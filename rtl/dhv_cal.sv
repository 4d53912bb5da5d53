// ----------------------------------------------------------------------------
// dhv_cal.sv   Offset calibration sequencer and trim search
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dhv_cal (
  input  logic       clk,
  input  logic       reset,
  input  logic       cal_start,
  input  logic       dec,
  output logic       cal_mode,
  output logic       amp_rst,
  output logic       comp_clk,
  output logic [5:0] code,
  output logic       cal_done
);

  localparam int RESET_CYCLES     = 4;
  localparam int INTEGRATE_CYCLES = 16;

  typedef enum logic [2:0] {IDLE, AMP_RESET, INTEGRATE, COMPARE, DONE} state_t;

  logic [1:0] reset_pipe;
  logic       reset_sync;
  logic       start_seen;
  logic       request;
  logic [1:0] request_pipe;
  state_t     state;
  logic [3:0] count;
  logic [5:0] trial_bit;
  logic [5:0] n_code;
  logic [5:0] n_kept;

  // ---- reset synchroniser --------------------------------------------------
  always_ff @(posedge clk or posedge reset)
    if (reset) reset_pipe <= 2'b11;
    else       reset_pipe <= {reset_pipe[0], 1'b0};

  assign reset_sync = reset_pipe[1];

  // ---- start request -------------------------------------------------------
  // Clocked by cal_start itself to keep a pulse shorter than a clock period.
  // A level already high at reset release has no edge, so the pin is ORed in
  // and must then stay high until the next rising clk edge.
  always_ff @(posedge cal_start or posedge reset)
    if (reset) start_seen <= 1'b0;
    else       start_seen <= 1'b1;

  assign request = start_seen | cal_start;

  // Cleared by the pin, not by reset_sync, so a request made while the
  // synchroniser still holds the state machine is waiting when it lets go.
  always_ff @(posedge clk or posedge reset)
    if (reset) request_pipe <= 2'b00;
    else       request_pipe <= {request_pipe[0], request};

  // ---- search on N, most significant bit first -----------------------------
  assign n_kept = dec ? (n_code & ~trial_bit) : n_code;

  // While reset is held the analog part is parked as in calibration, with
  // the summing nodes at vocm and the amplifier shorted, whatever clk does.
  // Both are released on a rising clk edge, which falls in track.
  always_ff @(posedge clk or posedge reset_sync)
    if (reset_sync) begin
      state     <= IDLE;
      count     <= '0;
      trial_bit <= '0;
      n_code    <= 6'd32;
      cal_mode  <= 1'b1;
      amp_rst   <= 1'b1;
      comp_clk  <= 1'b0;
      cal_done  <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (request_pipe[1]) begin
            state     <= AMP_RESET;
            count     <= 4'(RESET_CYCLES - 1);
            trial_bit <= 6'b100000;
            n_code    <= 6'b100000;
            cal_mode  <= 1'b1;
            amp_rst   <= 1'b1;
          end else begin
            cal_mode  <= 1'b0;
            amp_rst   <= 1'b0;
          end

        AMP_RESET:
          if (count == 0) begin
            state   <= INTEGRATE;
            count   <= 4'(INTEGRATE_CYCLES - 1);
            amp_rst <= 1'b0;
          end else begin
            count <= count - 1'b1;
          end

        INTEGRATE:
          if (count == 0) begin
            state    <= COMPARE;
            comp_clk <= 1'b1;
          end else begin
            count <= count - 1'b1;
          end

        // dec is taken on the edge that ends comp_clk
        COMPARE: begin
          comp_clk <= 1'b0;
          if (trial_bit[0]) begin
            state    <= DONE;
            n_code   <= n_kept;
            cal_mode <= 1'b0;
          end else begin
            state     <= AMP_RESET;
            count     <= 4'(RESET_CYCLES - 1);
            trial_bit <= trial_bit >> 1;
            n_code    <= n_kept | (trial_bit >> 1);
            amp_rst   <= 1'b1;
          end
        end

        // cal_done follows the final code by one cycle, so the pins have
        // settled when it rises; both then hold until reset
        DONE: cal_done <= 1'b1;

        default: state <= IDLE;
      endcase
    end

  // ---- trim pins in two's complement ---------------------------------------
  assign code = n_code ^ 6'b100000;

endmodule
