// ----------------------------------------------------------------------------
// logic_reset_tb.sv   Known outputs of dhv_cal under reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real PERIOD     = 200.0;
  localparam real LEAD       = 0.001;
  localparam real RELEASE_AT = 10 * PERIOD - LEAD;
  localparam real LEVEL_AT   = 9 * PERIOD;
  localparam real LATE_CLOCK = 13 * PERIOD;
  localparam real END_AT     = 25 * PERIOD;
  localparam real POINT_STEP = 25.0;

  // 0: clk running, cal_start and dec unknown
  // 1: clk unknown until after the release
  // 2: clk stopped low until after the release, inputs low
  // 3: clk stopped high until after the release, inputs high
  // 4: clk running, cal_start and dec cycling through 0, 1, X and Z
  // 5: clk cycling through 0, 1, X and Z until a cycle ahead of the release
  // 6: clk unknown throughout
  // 7: clk stopped low throughout
  localparam int CASES = 8;
  localparam int BITS  = 10;

  logic reset;
  int   points = 0;

  // Reset is set by a procedure, not a declaration initializer, so its rise
  // at time 0 is an event for the asynchronous flops.
  initial begin
    reset = 1'b1;
    #(RELEASE_AT) reset = 1'b0;
  end

  function automatic logic cycled(input int step);
    case (step % 4)
      0:       return 1'b0;
      1:       return 1'b1;
      2:       return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  logic [BITS-1:0] ever_unknown [CASES];

  for (genvar i = 0; i < CASES; i++) begin : unit
    logic       clk;
    logic       cal_start;
    logic       dec;
    logic       cal_mode;
    logic       amp_rst;
    logic       comp_clk;
    logic [5:0] code;
    logic       cal_done;

    dhv_cal dut (
      .clk       (clk),
      .reset     (reset),
      .cal_start (cal_start),
      .dec       (dec),
      .cal_mode  (cal_mode),
      .amp_rst   (amp_rst),
      .comp_clk  (comp_clk),
      .code      (code),
      .cal_done  (cal_done)
    );

    // ---- clock ------------------------------------------------------------
    initial begin
      case (i)
        0, 4:    clk = 1'b1;
        1, 6:    clk = 1'bx;
        2, 7:    clk = 1'b0;
        3:       clk = 1'b1;
        default: for (int step = 0; step < LEVEL_AT / 13.0; step++) begin
                   clk = cycled(step);
                   #13.0;
                 end
      endcase

      if (i == 1 || i == 2 || i == 3)
        #(LATE_CLOCK - $realtime);
      else if (i == 5)
        #(LEVEL_AT - $realtime) clk = 1'b1;

      if (i != 6 && i != 7)
        forever begin
          #(PERIOD / 2.0) clk = ~clk;
          if (clk === 1'bx)
            clk = 1'b0;
        end
    end

    // ---- cal_start and dec --------------------------------------------------
    initial begin
      case (i)
        0, 1:    begin cal_start = 1'bx; dec = 1'bx; end
        2, 7:    begin cal_start = 1'b0; dec = 1'b0; end
        3:       begin cal_start = 1'b1; dec = 1'b1; end
        4:       for (int step = 0; step < LEVEL_AT / 37.0; step++) begin
                   cal_start = cycled(step);
                   dec       = cycled(step + 1);
                   #37.0;
                 end
        default: begin cal_start = 1'b0; dec = 1'bx; end
      endcase

      #(LEVEL_AT - $realtime) cal_start = 1'b0;
      if (i == 4)
        for (int step = 0; $realtime < END_AT; step++) begin
          dec = cycled(step);
          #37.0;
        end
    end

    // ---- unknown output bits ---------------------------------------------------
    initial begin
      logic [BITS-1:0] outputs;
      ever_unknown[i] = '0;
      #1.0;
      while ($realtime < END_AT) begin
        outputs = {cal_mode, amp_rst, comp_clk, code, cal_done};
        for (int bit_index = 0; bit_index < BITS; bit_index++)
          if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1 && !ever_unknown[i][bit_index]) begin
            ever_unknown[i][bit_index] = 1'b1;
            $display("UNKNOWN case %0d at %.3f us: cal_mode %b amp_rst %b comp_clk %b code %b cal_done %b",
                     i, $realtime / 1e3, cal_mode, amp_rst, comp_clk, code, cal_done);
          end
        if (i == 0)
          points++;
        #(POINT_STEP);
      end
    end
  end

  // ---- result -------------------------------------------------------------------
  initial begin
    int unknown_outputs;
    #(END_AT + 1.0);
    unknown_outputs = 0;
    for (int i = 0; i < CASES; i++)
      for (int bit_index = 0; bit_index < BITS; bit_index++)
        unknown_outputs += ever_unknown[i][bit_index];
    $display("check_points = %0d", points);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
