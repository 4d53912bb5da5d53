// ----------------------------------------------------------------------------
// dhv_sh_model.sv   Real-number model of the Dhavek sample-and-hold
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dhv_sh_model #(
  parameter real VOCM        = 0.6,      // V
  parameter real GAIN_ERROR  = 0.0,      // held over sampled, minus one
  parameter real A3          = 0.0,      // 1/V^2, on the differential input
  parameter real OFFSET      = 0.0,      // V, offset that calibration sees
  parameter real TRIM_STEP   = 0.6e-3,   // V of held offset per code
  parameter real HOLD_OFFSET = 0.0,      // V, held offset calibration can't see
  parameter real DELAY       = 2.0,      // ns, clk falling to the start of hold
  parameter real TAU         = 2.0,      // ns, small-signal settling
  parameter real SLEW        = 0.05,     // V/ns, differential
  parameter real CM_ERROR    = 0.0,      // V, output common mode against VOCM
  parameter real TIME_STEP   = 0.1       // ns, output update
) (
  input  real        inp,
  input  real        inn,
  output real        outp,
  output real        outn,
  input  logic       clk,
  input  logic       reset,
  input  logic       cal_start,
  output logic [5:0] trim,
  output logic       cal_done
);

  logic cal_mode;
  logic amp_rst;
  logic comp_clk;
  logic dec;

  real  sampled;
  real  start;
  real  target;
  real  edge_time;
  logic holding;
  real  difference;

  // ---- calibration logic, as in the macro -------------------------------------
  dhv_cal logic_core (
    .clk       (clk),
    .reset     (reset),
    .cal_start (cal_start),
    .dec       (dec),
    .cal_mode  (cal_mode),
    .amp_rst   (amp_rst),
    .comp_clk  (comp_clk),
    .code      (trim),
    .cal_done  (cal_done)
  );

  // ---- offset against the trim code -------------------------------------------
  function automatic real trimmed(input logic [5:0] code);
    return OFFSET + $signed(code) * TRIM_STEP;
  endfunction

  // The comparator decides on the integrated offset, so only its sign counts
  // and the comparator's own offset is divided by the integration gain.
  initial dec = 1'b0;
  always @(posedge comp_clk)
    dec <= trimmed(trim) > 0.0;

  // ---- held value -------------------------------------------------------------
  function automatic real held(input real vs, input logic [5:0] code);
    return (1.0 + GAIN_ERROR) * vs + A3 * vs * vs * vs + trimmed(code) + HOLD_OFFSET;
  endfunction

  // From DELAY after the edge, slew at SLEW until the remaining step is
  // SLEW * TAU, then settle with TAU; the slope is continuous at the change.
  function automatic real settled(input real from, input real to, input real since_edge);
    real t, step, knee, lead;
    t = since_edge - DELAY;
    step = to - from;
    knee = SLEW * TAU;
    if (t <= 0.0)
      return from;
    if (step <= knee && step >= -knee)
      return to - step * $exp(-t / TAU);
    lead = ((step > 0.0 ? step : -step) - knee) / SLEW;
    if (t < lead)
      return from + (step > 0.0 ? SLEW : -SLEW) * t;
    return to - (step > 0.0 ? knee : -knee) * $exp(-(t - lead) / TAU);
  endfunction

  // ---- phases -----------------------------------------------------------------
  // Hold starts on the falling clk edge; on the rising edge the outputs are
  // shorted, so the difference returns to zero through the same time constant.
  initial begin
    holding   = 1'b0;
    sampled   = 0.0;
    start     = 0.0;
    target    = 0.0;
    edge_time = 0.0;
  end

  always @(negedge clk)
    if (!cal_mode && !reset) begin
      sampled   = inp - inn;
      start     = difference;
      target    = held(sampled, trim);
      edge_time = $realtime;
      holding   = 1'b1;
    end

  always @(posedge clk) begin
    start     = difference;
    target    = 0.0;
    edge_time = $realtime;
    holding   = 1'b0;
  end

  // Reset raises cal_mode and amp_rst without waiting for clk, and the macro
  // then shorts its outputs, so a hold in progress decays as in track. No
  // hold starts again before a falling clk edge with both low.
  always @(posedge reset or posedge cal_mode) begin
    start     = difference;
    target    = 0.0;
    edge_time = $realtime;
    holding   = 1'b0;
  end

  // ---- outputs ----------------------------------------------------------------
  initial difference = 0.0;
  always begin
    if (holding)
      difference = settled(start, target, $realtime - edge_time);
    else
      difference = start * $exp(-($realtime - edge_time) / TAU);
    outp = VOCM + CM_ERROR + difference / 2.0;
    outn = VOCM + CM_ERROR - difference / 2.0;
    #(TIME_STEP);
  end

endmodule
