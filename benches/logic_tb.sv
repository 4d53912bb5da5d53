// ----------------------------------------------------------------------------
// logic_tb.sv   Self-checking calibration bench around the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// ---- sequence timing ---------------------------------------------------------
package logic_tb_timing;

  localparam real PERIOD          = 200.0;
  localparam real LEAD            = 0.001;
  localparam int  SYNC_CYCLES     = 2;
  localparam int  REQUEST_CYCLES  = 2;
  localparam int  DECISIONS       = 6;
  localparam int  DECISION_CYCLES = 4 + 16 + 1;

  localparam real HELD_TOLERANCE  = 20e-6;
  localparam real TRACK_TOLERANCE = 10e-6;
  localparam real CM_TOLERANCE    = 1e-6;

  // The search starts once the request has crossed its two flops and the
  // synchroniser has let the state machine go; cal_done follows the final
  // code by one cycle. A request seen on the release edge gives 129 cycles,
  // the 25.8 us that caltest measures in ngspice.
  function automatic int done_edge(input int release_edge, input int request_edge);
    int first;
    first = request_edge + REQUEST_CYCLES;
    if (first < release_edge + SYNC_CYCLES)
      first = release_edge + SYNC_CYCLES;
    return first + DECISIONS * DECISION_CYCLES + 1;
  endfunction

  function automatic int ideal_code(input real offset, input real step);
    real exact;
    exact = -offset / step;
    if (exact > 31.0)
      return 31;
    if (exact < -32.0)
      return -32;
    return $rtoi($floor(exact + 0.5));
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

endpackage

// ---- search result and cal_done timing ----------------------------------------
module calibration_check
  import logic_tb_timing::*;
#(
  parameter string GROUP     = "",
  parameter int    INDEX     = 0,
  parameter real   OFFSET    = 0.0,
  parameter real   TRIM_STEP = 0.6e-3,
  parameter int    FROM_EDGE = 0,
  parameter int    DONE_EDGE = 0
) (
  input logic       clk,
  input logic       comp_clk,
  input logic [5:0] trim,
  input logic       cal_done
);

  int  decisions = 0;
  bit  early     = 1'b0;
  real done_at   = -1.0;

  always @(posedge comp_clk)
    if ($realtime > FROM_EDGE * PERIOD)
      decisions++;

  always @(negedge clk)
    if ($realtime > FROM_EDGE * PERIOD && $realtime < DONE_EDGE * PERIOD && cal_done !== 1'b0)
      early = 1'b1;

  always @(posedge cal_done)
    if (done_at < 0.0 && $realtime > FROM_EDGE * PERIOD)
      done_at = $realtime;

  initial begin
    string name;
    real   exact;
    int    code;
    int    ideal;

    #((DONE_EDGE + 5) * PERIOD);
    name = $sformatf("%s[%0d] offset %.2f steps of %.2f mV", GROUP, INDEX, OFFSET / TRIM_STEP, TRIM_STEP * 1e3);

    // cal_done
    logic_tb.check(!early, {name, ": cal_done left low before its edge"});
    if (done_at < 0.0)
      logic_tb.check(1'b0, {name, ": cal_done never rose"});
    else
      logic_tb.check(magnitude(done_at - DONE_EDGE * PERIOD) < 0.5,
                     $sformatf("%s: cal_done at %.3f us, expected %.3f us", name, done_at / 1e3, DONE_EDGE * PERIOD / 1e3));
    logic_tb.check(decisions == DECISIONS, $sformatf("%s: %0d decisions, expected %0d", name, decisions, DECISIONS));

    // final code
    exact = -OFFSET / TRIM_STEP;
    ideal = ideal_code(OFFSET, TRIM_STEP);
    code  = $signed(trim);
    if ($isunknown(trim))
      logic_tb.check(1'b0, $sformatf("%s: code %b unknown", name, trim));
    else if (exact > 31.0 || exact < -32.0)
      logic_tb.check(code == ideal, $sformatf("%s: code %0d, expected to saturate at %0d", name, code, ideal));
    else
      logic_tb.check(code >= ideal - 1 && code <= ideal + 1, $sformatf("%s: code %0d, ideal %0d", name, code, ideal));
  end

endmodule

// ---- code held from cal_done until reset ----------------------------------------
module code_hold_check
  import logic_tb_timing::*;
#(
  parameter string GROUP     = "",
  parameter int    INDEX     = 0,
  parameter int    DONE_EDGE = 0,
  parameter real   RESET_AT  = 0.0
) (
  input logic       cal_mode,
  input logic       amp_rst,
  input logic       comp_clk,
  input logic [5:0] trim,
  input logic       cal_done
);

  int moves = 0;
  int drops = 0;

  always @(trim)
    if (cal_done === 1'b1 && $realtime < RESET_AT)
      moves++;

  always @(negedge cal_done)
    if ($realtime > DONE_EDGE * PERIOD && $realtime < RESET_AT)
      drops++;

  initial begin
    string name;
    name = $sformatf("%s[%0d]", GROUP, INDEX);

    #(RESET_AT - 0.5);
    logic_tb.check(moves == 0, $sformatf("%s: code changed %0d times while cal_done was high", name, moves));
    logic_tb.check(drops == 0 && cal_done === 1'b1, $sformatf("%s: cal_done fell %0d times before reset", name, drops));

    #1.5;
    logic_tb.check_parked(name, "after reset", cal_mode, amp_rst, comp_clk, trim, cal_done);
  end

endmodule

// ---- held value and return to zero ----------------------------------------------
module output_check
  import logic_tb_timing::*;
#(
  parameter string GROUP       = "",
  parameter int    INDEX       = 0,
  parameter real   VOCM        = 0.6,
  parameter real   GAIN_ERROR  = 0.0,
  parameter real   A3          = 0.0,
  parameter real   OFFSET      = 0.0,
  parameter real   TRIM_STEP   = 0.6e-3,
  parameter real   HOLD_OFFSET = 0.0,
  parameter real   TAU         = 2.0,
  parameter real   CM_ERROR    = 0.0,
  parameter int    FROM_EDGE   = 0,
  parameter int    TO_EDGE     = 0
) (
  input logic       clk,
  input real        inp,
  input real        inn,
  input real        outp,
  input real        outn,
  input logic [5:0] trim
);

  function automatic real held_value(input real vs, input int code);
    return (1.0 + GAIN_ERROR) * vs + A3 * vs * vs * vs + OFFSET + code * TRIM_STEP + HOLD_OFFSET;
  endfunction

  initial begin
    string name;
    real   vs;
    real   held;
    real   expected;
    real   difference;

    name = $sformatf("%s[%0d]", GROUP, INDEX);
    for (int cycle = FROM_EDGE; cycle < TO_EDGE; cycle++) begin
      // end of track
      #(cycle * PERIOD + PERIOD / 2.0 - 1.0 - $realtime);
      difference = outp - outn;
      vs = inp - inn;
      logic_tb.check(magnitude(difference) < TRACK_TOLERANCE,
                     $sformatf("%s: %.4f mV left at the end of track, cycle %0d", name, difference * 1e3, cycle));

      // settled hold
      #((cycle + 1) * PERIOD - 5.0 - $realtime);
      held = outp - outn;
      expected = held_value(vs, $signed(trim));
      logic_tb.check(magnitude(held - expected) < HELD_TOLERANCE,
                     $sformatf("%s: held %.4f mV for %.3f V, expected %.4f mV", name, held * 1e3, vs, expected * 1e3));
      logic_tb.check(magnitude((outp + outn) / 2.0 - VOCM - CM_ERROR) < CM_TOLERANCE,
                     $sformatf("%s: output common mode %.4f V", name, (outp + outn) / 2.0));

      // one time constant into the next track
      #((cycle + 1) * PERIOD + TAU + 0.01 - $realtime);
      difference = outp - outn;
      logic_tb.check(magnitude(difference - held * $exp(-1.0)) < 0.03 * magnitude(held) + 5e-6,
                     $sformatf("%s: %.4f mV one TAU into track from %.4f mV", name, difference * 1e3, held * 1e3));
    end
  end

endmodule

// ---- outputs parked at the common mode ---------------------------------------------
module park_check
  import logic_tb_timing::*;
#(
  parameter string GROUP    = "",
  parameter int    INDEX    = 0,
  parameter real   VOCM     = 0.6,
  parameter real   CM_ERROR = 0.0,
  parameter real   FROM     = 0.0,
  parameter real   UNTIL    = 0.0
) (
  input real outp,
  input real outn
);

  localparam real SAMPLE_STEP = 0.5;

  initial begin
    string name;
    real   difference;
    real   common;
    real   worst_difference;
    real   worst_common;
    real   difference_at;
    real   common_at;

    name = $sformatf("%s[%0d]", GROUP, INDEX);
    worst_difference = 0.0;
    worst_common     = 0.0;
    difference_at    = FROM;
    common_at        = FROM;

    #(FROM - $realtime);
    while ($realtime < UNTIL) begin
      difference = magnitude(outp - outn);
      common     = magnitude((outp + outn) / 2.0 - VOCM - CM_ERROR);
      if (difference > worst_difference) begin
        worst_difference = difference;
        difference_at    = $realtime;
      end
      if (common > worst_common) begin
        worst_common = common;
        common_at    = $realtime;
      end
      #(SAMPLE_STEP);
    end

    logic_tb.check(worst_difference < TRACK_TOLERANCE,
                   $sformatf("%s: %.4f mV at %.3f us, parked from %.3f us to %.3f us", name, worst_difference * 1e3,
                             difference_at / 1e3, FROM / 1e3, UNTIL / 1e3));
    logic_tb.check(worst_common < CM_TOLERANCE,
                   $sformatf("%s: common mode %.4f mV off at %.3f us while parked", name, worst_common * 1e3,
                             common_at / 1e3));
  end

endmodule

// ---- bench ------------------------------------------------------------------------
module logic_tb;
  import logic_tb_timing::*;

  localparam real VOCM = 0.6;

  int failures = 0;
  int checks   = 0;

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL %.3f us: %s", $realtime / 1e3, what);
    end
  endtask

  task automatic check_parked(input string name, input string when, input logic cal_mode, input logic amp_rst,
                              input logic comp_clk, input logic [5:0] trim, input logic cal_done);
    check(cal_mode === 1'b1 && amp_rst === 1'b1 && comp_clk === 1'b0 && trim === 6'd0 && cal_done === 1'b0,
          $sformatf("%s %s: cal_mode %b amp_rst %b comp_clk %b code %b cal_done %b, expected the reset values",
                    name, when, cal_mode, amp_rst, comp_clk, trim, cal_done));
  endtask

  // ---- clock ----------------------------------------------------------------------
  logic clk;

  initial begin
    clk = 1'b1;
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  // ---- calibration sweep ------------------------------------------------------------
  localparam int  SWEEP_OFFSETS  = 22;
  localparam int  SWEEP_STEPS    = 3;
  localparam int  SWEEP_UNITS    = SWEEP_OFFSETS * SWEEP_STEPS;
  localparam int  SWEEP_RELEASE  = 5;
  localparam int  SWEEP_DONE     = done_edge(SWEEP_RELEASE, SWEEP_RELEASE);
  localparam int  INPUT_FROM     = SWEEP_DONE + 2;
  localparam int  INPUT_TO       = INPUT_FROM + 40;
  localparam real SWEEP_RESET_AT = (INPUT_TO + 2) * PERIOD + 37.0;

  localparam real SWEEP_GAIN_ERROR  = -1.5e-3;
  localparam real SWEEP_A3          = -4e-3;
  localparam real SWEEP_HOLD_OFFSET = 0.2e-3;
  localparam real SWEEP_CM_ERROR    = 2e-3;

  // offsets in trim steps, through both ends of the range and beyond
  function automatic real sweep_offset_steps(input int index);
    case (index)
      0:       return -45.0;
      1:       return -33.0;
      2:       return -31.6;
      3:       return -31.0;
      4:       return -30.5;
      5:       return -16.25;
      6:       return -7.7;
      7:       return -1.0;
      8:       return -0.5;
      9:       return -0.3;
      10:      return 0.0;
      11:      return 0.3;
      12:      return 0.5;
      13:      return 1.0;
      14:      return 2.75;
      15:      return 9.4;
      16:      return 24.1;
      17:      return 31.5;
      18:      return 32.0;
      19:      return 32.4;
      20:      return 33.0;
      default: return 45.0;
    endcase
  endfunction

  function automatic real sweep_trim_step(input int index);
    case (index)
      0:       return 0.5e-3;
      1:       return 0.65e-3;
      default: return 0.8e-3;
    endcase
  endfunction

  function automatic real input_level(input int cycle);
    case (cycle % 8)
      0:       return 0.0;
      1:       return 0.4;
      2:       return -0.4;
      3:       return 0.13;
      4:       return -0.27;
      5:       return 0.0;
      6:       return 0.35;
      default: return -0.05;
    endcase
  endfunction

  logic sweep_reset;
  logic sweep_start;
  real  sweep_inp;
  real  sweep_inn;

  // Reset falls and cal_start rises 1 ps ahead of the edge, so the release
  // edge sees both without depending on the order of events.
  initial begin
    sweep_reset = 1'b1;
    sweep_start = 1'b0;
    #(SWEEP_RELEASE * PERIOD - LEAD);
    sweep_reset = 1'b0;
    sweep_start = 1'b1;

    // second start while done: a pulse, then a level
    #((SWEEP_DONE + 6) * PERIOD + 30.0 - $realtime) sweep_start = 1'b0;
    #((SWEEP_DONE + 16) * PERIOD + 60.0 - $realtime) sweep_start = 1'b1;
    #20.0 sweep_start = 1'b0;
    #((SWEEP_DONE + 26) * PERIOD + 30.0 - $realtime) sweep_start = 1'b1;
    #((SWEEP_DONE + 36) * PERIOD + 30.0 - $realtime) sweep_start = 1'b0;

    #(SWEEP_RESET_AT - $realtime) sweep_reset = 1'b1;
  end

  // inputs change early in track
  initial begin
    sweep_inp = VOCM;
    sweep_inn = VOCM;
    for (int cycle = INPUT_FROM; cycle < INPUT_TO; cycle++) begin
      #(cycle * PERIOD + 10.0 - $realtime);
      sweep_inp = VOCM + input_level(cycle) / 2.0;
      sweep_inn = VOCM - input_level(cycle) / 2.0;
    end
  end

  for (genvar i = 0; i < SWEEP_UNITS; i++) begin : sweep
    localparam real TRIM_STEP = sweep_trim_step(i / SWEEP_OFFSETS);
    localparam real OFFSET    = sweep_offset_steps(i % SWEEP_OFFSETS) * TRIM_STEP;

    real        outp;
    real        outn;
    logic [5:0] trim;
    logic       cal_done;

    dhv_sh_model #(
      .VOCM        (VOCM),
      .GAIN_ERROR  (SWEEP_GAIN_ERROR),
      .A3          (SWEEP_A3),
      .OFFSET      (OFFSET),
      .TRIM_STEP   (TRIM_STEP),
      .HOLD_OFFSET (SWEEP_HOLD_OFFSET),
      .CM_ERROR    (SWEEP_CM_ERROR),
      .TIME_STEP   (1.0)
    ) dut (
      .inp       (sweep_inp),
      .inn       (sweep_inn),
      .outp      (outp),
      .outn      (outn),
      .clk       (clk),
      .reset     (sweep_reset),
      .cal_start (sweep_start),
      .trim      (trim),
      .cal_done  (cal_done)
    );

    calibration_check #(
      .GROUP     ("sweep"),
      .INDEX     (i),
      .OFFSET    (OFFSET),
      .TRIM_STEP (TRIM_STEP),
      .FROM_EDGE (0),
      .DONE_EDGE (SWEEP_DONE)
    ) calibration (
      .clk      (clk),
      .comp_clk (dut.logic_core.comp_clk),
      .trim     (trim),
      .cal_done (cal_done)
    );

    code_hold_check #(
      .GROUP     ("sweep"),
      .INDEX     (i),
      .DONE_EDGE (SWEEP_DONE),
      .RESET_AT  (SWEEP_RESET_AT)
    ) hold (
      .cal_mode (dut.logic_core.cal_mode),
      .amp_rst  (dut.logic_core.amp_rst),
      .comp_clk (dut.logic_core.comp_clk),
      .trim     (trim),
      .cal_done (cal_done)
    );

    output_check #(
      .GROUP       ("sweep"),
      .INDEX       (i),
      .VOCM        (VOCM),
      .GAIN_ERROR  (SWEEP_GAIN_ERROR),
      .A3          (SWEEP_A3),
      .OFFSET      (OFFSET),
      .TRIM_STEP   (TRIM_STEP),
      .HOLD_OFFSET (SWEEP_HOLD_OFFSET),
      .CM_ERROR    (SWEEP_CM_ERROR),
      .FROM_EDGE   (INPUT_FROM),
      .TO_EDGE     (INPUT_TO)
    ) held (
      .clk  (clk),
      .inp  (sweep_inp),
      .inn  (sweep_inn),
      .outp (outp),
      .outn (outn),
      .trim (trim)
    );
  end

  // ---- output shape at other model parameters ------------------------------------------
  localparam real SHAPE_VOCM        = 0.65;
  localparam real SHAPE_GAIN_ERROR  = -3e-3;
  localparam real SHAPE_A3          = -6e-3;
  localparam real SHAPE_OFFSET      = 4.3e-3;
  localparam real SHAPE_TRIM_STEP   = 0.6e-3;
  localparam real SHAPE_HOLD_OFFSET = -0.25e-3;
  localparam real SHAPE_TAU         = 3.0;
  localparam real SHAPE_SLEW        = 0.03;
  localparam real SHAPE_CM_ERROR    = 5e-3;

  real        shape_outp;
  real        shape_outn;
  logic [5:0] shape_trim;
  logic       shape_done;

  dhv_sh_model #(
    .VOCM        (SHAPE_VOCM),
    .GAIN_ERROR  (SHAPE_GAIN_ERROR),
    .A3          (SHAPE_A3),
    .OFFSET      (SHAPE_OFFSET),
    .TRIM_STEP   (SHAPE_TRIM_STEP),
    .HOLD_OFFSET (SHAPE_HOLD_OFFSET),
    .TAU         (SHAPE_TAU),
    .SLEW        (SHAPE_SLEW),
    .CM_ERROR    (SHAPE_CM_ERROR)
  ) shape (
    .inp       (sweep_inp),
    .inn       (sweep_inn),
    .outp      (shape_outp),
    .outn      (shape_outn),
    .clk       (clk),
    .reset     (sweep_reset),
    .cal_start (sweep_start),
    .trim      (shape_trim),
    .cal_done  (shape_done)
  );

  calibration_check #(
    .GROUP     ("shape"),
    .OFFSET    (SHAPE_OFFSET),
    .TRIM_STEP (SHAPE_TRIM_STEP),
    .FROM_EDGE (0),
    .DONE_EDGE (SWEEP_DONE)
  ) shape_calibration (
    .clk      (clk),
    .comp_clk (shape.logic_core.comp_clk),
    .trim     (shape_trim),
    .cal_done (shape_done)
  );

  output_check #(
    .GROUP       ("shape"),
    .VOCM        (SHAPE_VOCM),
    .GAIN_ERROR  (SHAPE_GAIN_ERROR),
    .A3          (SHAPE_A3),
    .OFFSET      (SHAPE_OFFSET),
    .TRIM_STEP   (SHAPE_TRIM_STEP),
    .HOLD_OFFSET (SHAPE_HOLD_OFFSET),
    .TAU         (SHAPE_TAU),
    .CM_ERROR    (SHAPE_CM_ERROR),
    .FROM_EDGE   (INPUT_FROM),
    .TO_EDGE     (INPUT_TO)
  ) shape_held (
    .clk  (clk),
    .inp  (sweep_inp),
    .inn  (sweep_inn),
    .outp (shape_outp),
    .outn (shape_outn),
    .trim (shape_trim)
  );

  // ---- start pulses and levels ---------------------------------------------------------
  // 0: 20 ns, 50 ns after the release
  // 1: 20 ns, across the fourth edge after the release
  // 2: high through reset and past the release
  // 3: 20 ns, raised with the release
  localparam int PULSE_UNITS   = 4;
  localparam int PULSE_RELEASE = 5;

  function automatic real pulse_start(input int index);
    case (index)
      0:       return PULSE_RELEASE * PERIOD + 50.0;
      1:       return (PULSE_RELEASE + 4) * PERIOD - 10.0;
      2:       return 2 * PERIOD + 30.0;
      default: return PULSE_RELEASE * PERIOD - LEAD;
    endcase
  endfunction

  function automatic real pulse_width(input int index);
    return index == 2 ? 6 * PERIOD : 20.0;
  endfunction

  function automatic int pulse_request_edge(input int index);
    case (index)
      0:       return PULSE_RELEASE + 1;
      1:       return PULSE_RELEASE + 4;
      default: return PULSE_RELEASE;
    endcase
  endfunction

  for (genvar i = 0; i < PULSE_UNITS; i++) begin : pulse
    localparam real OFFSET = (i == 1 ? -12.4 : 5.6) * 0.6e-3;

    logic       reset_pin;
    logic       start_pin;
    real        outp;
    real        outn;
    logic [5:0] trim;
    logic       cal_done;

    initial begin
      reset_pin = 1'b1;
      start_pin = 1'b0;
      if (pulse_start(i) < PULSE_RELEASE * PERIOD - LEAD) begin
        #(pulse_start(i) - $realtime) start_pin = 1'b1;
        #(PULSE_RELEASE * PERIOD - LEAD - $realtime) reset_pin = 1'b0;
      end else begin
        #(PULSE_RELEASE * PERIOD - LEAD - $realtime) reset_pin = 1'b0;
        #(pulse_start(i) - $realtime) start_pin = 1'b1;
      end
      #(pulse_start(i) + pulse_width(i) - $realtime) start_pin = 1'b0;
    end

    dhv_sh_model #(
      .OFFSET    (OFFSET),
      .TIME_STEP (1.0)
    ) dut (
      .inp       (VOCM),
      .inn       (VOCM),
      .outp      (outp),
      .outn      (outn),
      .clk       (clk),
      .reset     (reset_pin),
      .cal_start (start_pin),
      .trim      (trim),
      .cal_done  (cal_done)
    );

    calibration_check #(
      .GROUP     ("pulse"),
      .INDEX     (i),
      .OFFSET    (OFFSET),
      .FROM_EDGE (0),
      .DONE_EDGE (done_edge(PULSE_RELEASE, pulse_request_edge(i)))
    ) calibration (
      .clk      (clk),
      .comp_clk (dut.logic_core.comp_clk),
      .trim     (trim),
      .cal_done (cal_done)
    );
  end

  // ---- reset during calibration ---------------------------------------------------------
  // 0: with comp_clk high in the third decision
  // 1: integrating in the last decision
  localparam int ABORT_UNITS   = 2;
  localparam int ABORT_RELEASE = 5;

  function automatic int abort_edge(input int index);
    return index == 0 ? 69 : 120;
  endfunction

  function automatic int abort_done_edge(input int index);
    return done_edge(abort_edge(index) + 10, abort_edge(index) + 17);
  endfunction

  for (genvar i = 0; i < ABORT_UNITS; i++) begin : abort
    localparam int  ABORT_EDGE   = abort_edge(i);
    localparam real ABORT_AT     = ABORT_EDGE * PERIOD + (i == 0 ? 50.0 : 130.0);
    localparam int  RELEASE_EDGE = ABORT_EDGE + 10;
    localparam int  REQUEST_EDGE = ABORT_EDGE + 17;
    localparam real OFFSET       = (i == 0 ? -13.3 : 21.6) * 0.6e-3;

    logic       reset_pin;
    logic       start_pin;
    real        outp;
    real        outn;
    logic [5:0] trim;
    logic       cal_done;
    bit         unparked = 1'b0;

    wire cal_mode = dut.logic_core.cal_mode;
    wire amp_rst  = dut.logic_core.amp_rst;
    wire comp_clk = dut.logic_core.comp_clk;

    initial begin
      string name;
      name = $sformatf("abort[%0d]", i);
      reset_pin = 1'b1;
      start_pin = 1'b0;
      #(ABORT_RELEASE * PERIOD - LEAD);
      reset_pin = 1'b0;
      start_pin = 1'b1;

      #(ABORT_AT - 1.0 - $realtime);
      if (i == 0)
        check(comp_clk === 1'b1, {name, ": comp_clk not high where reset is asserted"});
      else
        check(cal_mode === 1'b1 && amp_rst === 1'b0 && comp_clk === 1'b0,
              {name, ": not integrating where reset is asserted"});

      #1.0 reset_pin = 1'b1;
      #1.0 check_parked(name, "at reset", cal_mode, amp_rst, comp_clk, trim, cal_done);
      #((ABORT_EDGE + 2) * PERIOD + 30.0 - $realtime) start_pin = 1'b0;

      #(RELEASE_EDGE * PERIOD - LEAD - $realtime);
      check(!unparked, {name, ": outputs left their reset values while reset was held"});
      reset_pin = 1'b0;

      // parked until the second edge, then idle with no restart
      #((RELEASE_EDGE + 1) * PERIOD + 50.0 - $realtime);
      check(cal_mode === 1'b1 && amp_rst === 1'b1, {name, ": released before the second edge after reset"});
      #(PERIOD);
      check(cal_mode === 1'b0 && amp_rst === 1'b0, {name, ": still parked after the second edge after reset"});
      #((RELEASE_EDGE + 5) * PERIOD + 50.0 - $realtime);
      check(cal_mode === 1'b0 && amp_rst === 1'b0 && comp_clk === 1'b0 && trim === 6'd0 && cal_done === 1'b0,
            $sformatf("%s idle after release: cal_mode %b amp_rst %b comp_clk %b code %b cal_done %b",
                      name, cal_mode, amp_rst, comp_clk, trim, cal_done));

      #((REQUEST_EDGE - 1) * PERIOD + 70.0 - $realtime) start_pin = 1'b1;
      #20.0 start_pin = 1'b0;
    end

    always @(negedge clk)
      if ($realtime > ABORT_AT && $realtime < RELEASE_EDGE * PERIOD)
        if (!(cal_mode === 1'b1 && amp_rst === 1'b1 && comp_clk === 1'b0 && trim === 6'd0 && cal_done === 1'b0))
          unparked = 1'b1;

    dhv_sh_model #(
      .OFFSET    (OFFSET),
      .TIME_STEP (1.0)
    ) dut (
      .inp       (VOCM),
      .inn       (VOCM),
      .outp      (outp),
      .outn      (outn),
      .clk       (clk),
      .reset     (reset_pin),
      .cal_start (start_pin),
      .trim      (trim),
      .cal_done  (cal_done)
    );

    calibration_check #(
      .GROUP     ("abort"),
      .INDEX     (i),
      .OFFSET    (OFFSET),
      .FROM_EDGE (RELEASE_EDGE),
      .DONE_EDGE (abort_done_edge(i))
    ) calibration (
      .clk      (clk),
      .comp_clk (comp_clk),
      .trim     (trim),
      .cal_done (cal_done)
    );
  end

  // ---- reset and cal_mode during hold ----------------------------------------------------
  // 0: reset 40 ns into a hold
  // 1: reset 10 ns before the hold ends, slower amplifier
  // 2: cal_mode alone, forced on the model's net 40 ns into a hold and
  //    released 30 ns into the second hold after
  // The logic raises cal_mode without reset only on a rising clk edge, so
  // unit 2 reaches the model's cal_mode path by force.
  localparam int  BREAK_UNITS   = 3;
  localparam int  BREAK_RELEASE = 5;
  localparam int  BREAK_EDGE    = 10;
  localparam int  SETTLE_TAUS   = 12;

  function automatic real break_at(input int index);
    return BREAK_EDGE * PERIOD + PERIOD / 2.0 + (index == 1 ? 90.0 : 40.0);
  endfunction

  // Reset is released four edges after the break and cal_mode falls two
  // edges later. The forced cal_mode is released in a hold, which must then
  // stay parked until the next falling edge.
  function automatic real break_release(input int index);
    return index == 2 ? (BREAK_EDGE + 2) * PERIOD + PERIOD / 2.0 + 30.0 : (BREAK_EDGE + 4) * PERIOD - LEAD;
  endfunction

  function automatic int resume_edge(input int index);
    return index == 2 ? BREAK_EDGE + 3 : BREAK_EDGE + 6;
  endfunction

  for (genvar i = 0; i < BREAK_UNITS; i++) begin : break_hold
    localparam real BREAK_VOCM  = i == 1 ? 0.65 : VOCM;
    localparam real GAIN_ERROR  = i == 1 ? -3e-3 : -1.5e-3;
    localparam real A3          = i == 1 ? -6e-3 : -4e-3;
    localparam real OFFSET      = (i == 1 ? 7.2 : -3.4) * 0.6e-3;
    localparam real TRIM_STEP   = 0.6e-3;
    localparam real HOLD_OFFSET = i == 1 ? -0.25e-3 : 0.2e-3;
    localparam real TAU         = i == 1 ? 3.0 : 2.0;
    localparam real SLEW        = i == 1 ? 0.03 : 0.05;
    localparam real CM_ERROR    = i == 1 ? 5e-3 : 2e-3;
    localparam real LEVEL       = i == 1 ? -0.35 : (i == 2 ? 0.27 : 0.4);
    localparam real BREAK_AT    = break_at(i);
    localparam real RELEASE_AT  = break_release(i);
    localparam int  RESUME_EDGE = resume_edge(i);

    logic       reset_pin;
    real        inp;
    real        inn;
    real        outp;
    real        outn;
    logic [5:0] trim;
    logic       cal_done;

    initial begin
      string name;
      real   held;
      real   expected;

      name = $sformatf("break_hold[%0d]", i);
      inp = BREAK_VOCM + LEVEL / 2.0;
      inn = BREAK_VOCM - LEVEL / 2.0;
      reset_pin = 1'b1;
      #(BREAK_RELEASE * PERIOD - LEAD);
      reset_pin = 1'b0;

      // settled hold just ahead of the break
      #(BREAK_AT - 1.0 - $realtime);
      held = outp - outn;
      expected = (1.0 + GAIN_ERROR) * LEVEL + A3 * LEVEL * LEVEL * LEVEL + OFFSET + $signed(trim) * TRIM_STEP
                 + HOLD_OFFSET;
      check(magnitude(held - expected) < HELD_TOLERANCE,
            $sformatf("%s: held %.4f mV ahead of the break, expected %.4f mV", name, held * 1e3, expected * 1e3));

      #1.0;
      if (i == 2)
        force dut.cal_mode = 1'b1;
      else
        reset_pin = 1'b1;

      // one time constant after the break
      #(BREAK_AT + TAU + 0.01 - $realtime);
      held = outp - outn;
      check(magnitude(held - expected * $exp(-1.0)) < 0.03 * magnitude(expected) + 5e-6,
            $sformatf("%s: %.4f mV one TAU after the break from %.4f mV", name, held * 1e3, expected * 1e3));

      #(RELEASE_AT - $realtime);
      if (i == 2)
        release dut.cal_mode;
      else
        reset_pin = 1'b0;
    end

    dhv_sh_model #(
      .VOCM        (BREAK_VOCM),
      .GAIN_ERROR  (GAIN_ERROR),
      .A3          (A3),
      .OFFSET      (OFFSET),
      .TRIM_STEP   (TRIM_STEP),
      .HOLD_OFFSET (HOLD_OFFSET),
      .TAU         (TAU),
      .SLEW        (SLEW),
      .CM_ERROR    (CM_ERROR),
      .TIME_STEP   (1.0)
    ) dut (
      .inp       (inp),
      .inn       (inn),
      .outp      (outp),
      .outn      (outn),
      .clk       (clk),
      .reset     (reset_pin),
      .cal_start (1'b0),
      .trim      (trim),
      .cal_done  (cal_done)
    );

    // A 0.4 V hold needs eleven time constants to come within the track
    // tolerance, so the parked window opens twelve after the break.
    park_check #(
      .GROUP    ("break_hold"),
      .INDEX    (i),
      .VOCM     (BREAK_VOCM),
      .CM_ERROR (CM_ERROR),
      .FROM     (BREAK_AT + SETTLE_TAUS * TAU),
      .UNTIL    (RESUME_EDGE * PERIOD + PERIOD / 2.0)
    ) parked (
      .outp (outp),
      .outn (outn)
    );

    for (genvar part = 0; part < 2; part++) begin : ordinary
      output_check #(
        .GROUP       ("break_hold"),
        .INDEX       (i),
        .VOCM        (BREAK_VOCM),
        .GAIN_ERROR  (GAIN_ERROR),
        .A3          (A3),
        .OFFSET      (OFFSET),
        .TRIM_STEP   (TRIM_STEP),
        .HOLD_OFFSET (HOLD_OFFSET),
        .TAU         (TAU),
        .CM_ERROR    (CM_ERROR),
        .FROM_EDGE   (part == 0 ? BREAK_RELEASE + 3 : RESUME_EDGE),
        .TO_EDGE     (part == 0 ? BREAK_EDGE : RESUME_EDGE + 3)
      ) held (
        .clk  (clk),
        .inp  (inp),
        .inn  (inn),
        .outp (outp),
        .outn (outn),
        .trim (trim)
      );
    end
  end

  // ---- calibration started during hold ---------------------------------------------------
  // cal_start rises 40 ns into a hold and cal_mode follows on the third
  // rising edge; the outputs stay parked through every hold of the search.
  localparam int  START_RELEASE = 5;
  localparam int  START_EDGE    = 10;
  localparam int  START_REQUEST = START_EDGE + 1;
  localparam int  START_DONE    = done_edge(START_RELEASE, START_REQUEST);
  localparam real START_OFFSET  = 9.4 * 0.6e-3;
  localparam real START_LEVEL   = -0.27;

  logic       start_reset;
  logic       start_pin;
  real        start_inp;
  real        start_inn;
  real        start_outp;
  real        start_outn;
  logic [5:0] start_trim;
  logic       start_done;

  initial begin
    start_inp   = VOCM + START_LEVEL / 2.0;
    start_inn   = VOCM - START_LEVEL / 2.0;
    start_reset = 1'b1;
    start_pin   = 1'b0;
    #(START_RELEASE * PERIOD - LEAD);
    start_reset = 1'b0;

    #(START_EDGE * PERIOD + PERIOD / 2.0 + 40.0 - $realtime) start_pin = 1'b1;
    #20.0 start_pin = 1'b0;

    #((START_REQUEST + 2) * PERIOD + 1.0 - $realtime);
    check(started.logic_core.cal_mode === 1'b1, "start_hold: cal_mode not high after the third rising edge");
  end

  dhv_sh_model #(
    .OFFSET    (START_OFFSET),
    .TIME_STEP (1.0)
  ) started (
    .inp       (start_inp),
    .inn       (start_inn),
    .outp      (start_outp),
    .outn      (start_outn),
    .clk       (clk),
    .reset     (start_reset),
    .cal_start (start_pin),
    .trim      (start_trim),
    .cal_done  (start_done)
  );

  calibration_check #(
    .GROUP     ("start_hold"),
    .OFFSET    (START_OFFSET),
    .FROM_EDGE (0),
    .DONE_EDGE (START_DONE)
  ) start_calibration (
    .clk      (clk),
    .comp_clk (started.logic_core.comp_clk),
    .trim     (start_trim),
    .cal_done (start_done)
  );

  // cal_mode falls on the edge ahead of cal_done
  park_check #(
    .GROUP    ("start_hold"),
    .VOCM     (VOCM),
    .FROM     ((START_REQUEST + 2) * PERIOD + SETTLE_TAUS * 2.0),
    .UNTIL    ((START_DONE - 1) * PERIOD + PERIOD / 2.0)
  ) start_parked (
    .outp (start_outp),
    .outn (start_outn)
  );

  for (genvar part = 0; part < 2; part++) begin : start_ordinary
    output_check #(
      .GROUP     ("start_hold"),
      .INDEX     (part),
      .VOCM      (VOCM),
      .OFFSET    (START_OFFSET),
      .FROM_EDGE (part == 0 ? START_RELEASE + 3 : START_DONE - 1),
      .TO_EDGE   (part == 0 ? START_REQUEST + 2 : START_DONE + 3)
    ) held (
      .clk  (clk),
      .inp  (start_inp),
      .inn  (start_inn),
      .outp (start_outp),
      .outn (start_outn),
      .trim (start_trim)
    );
  end

  // ---- result ------------------------------------------------------------------------
  localparam int END_EDGE = abort_done_edge(ABORT_UNITS - 1) + 8;

  initial begin
    #(END_EDGE * PERIOD);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
