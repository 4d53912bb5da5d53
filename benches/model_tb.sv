// ----------------------------------------------------------------------------
// model_tb.sv   held values of the model for a list of levels
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_tb;

  parameter real VOCM        = 0.6;
  parameter real GAIN_ERROR  = 0.0;
  parameter real A3          = 0.0;
  parameter real OFFSET      = 0.0;
  parameter real TRIM_STEP   = 0.6e-3;
  parameter real HOLD_OFFSET = 0.0;
  parameter real DELAY       = 2.0;
  parameter real TAU         = 2.0;
  parameter real SLEW        = 0.05;
  parameter real CM_ERROR    = 0.0;
  parameter real TIME_STEP   = 0.1;
  parameter real HOLD_READ   = 60.0;

  localparam real PERIOD = 200.0;

  real        inp;
  real        inn;
  real        outp;
  real        outn;
  logic       clk;
  logic       reset;
  logic       cal_start;
  logic [5:0] trim;
  logic       cal_done;

  dhv_sh_model #(
    .VOCM        (VOCM),
    .GAIN_ERROR  (GAIN_ERROR),
    .A3          (A3),
    .OFFSET      (OFFSET),
    .TRIM_STEP   (TRIM_STEP),
    .HOLD_OFFSET (HOLD_OFFSET),
    .DELAY       (DELAY),
    .TAU         (TAU),
    .SLEW        (SLEW),
    .CM_ERROR    (CM_ERROR),
    .TIME_STEP   (TIME_STEP)
  ) dut (.*);

  // ---- clock, high for track ------------------------------------------------
  initial clk = 1'b1;
  always #(PERIOD / 2) clk = ~clk;

  // ---- levels in, held values out --------------------------------------------
  // The model samples on the falling edge alone, so a level set in track
  // stands for the transistor deck's input that steps in mid-hold.
  initial begin
    string levels_file, held_file;
    integer levels, held, count, status;
    real level;

    if (!$value$plusargs("levels=%s", levels_file) || !$value$plusargs("held=%s", held_file)) begin
      $display("model_tb: +levels= and +held= are needed");
      $fatal(1);
    end
    levels = $fopen(levels_file, "r");
    held = $fopen(held_file, "w");
    if (levels == 0 || held == 0) begin
      $display("model_tb: cannot open %s or %s", levels_file, held_file);
      $fatal(1);
    end

    inp = VOCM;
    inn = VOCM;
    reset = 1'b1;
    cal_start = 1'b0;

    // reset released with cal_start on a rising edge, as in the cal bench
    #1000 reset = 1'b0;
    cal_start = 1'b1;
    #1000 cal_start = 1'b0;
    wait (cal_done);
    $display("done_us = %.4f", $realtime / 1000.0);
    $display("code = %0d", $signed(trim));

    count = 0;
    forever begin
      status = $fscanf(levels, "%f", level);
      if (status != 1) break;
      @(posedge clk);
      #(PERIOD / 4);
      inp = VOCM + level / 2.0;
      inn = VOCM - level / 2.0;
      @(negedge clk);
      #(HOLD_READ);
      $fdisplay(held, "%.9e %.9e %.9e", level, outp - outn, (outp + outn) / 2.0);
      count = count + 1;
    end
    $display("samples = %0d", count);
    $fclose(held);
    $finish;
  end

endmodule
