// Conversion control testbench
`timescale 1ns / 1ps

module ctrl_tb;

  localparam real Period = 1000.0 / 120.0;
  localparam real Vref = 0.8;
  localparam real Lsb = 1.6 / 1024.0;
  // Input share of the stage-1 summing node
  localparam real SummingShare = 448.0 / 512.0;
  localparam real EdgeOffset = 50.0 * Lsb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp1;
  logic       cmp2;
  logic       trk1;
  logic [5:0] b1;
  logic       dmy;
  logic       amp;
  logic       rst_ota;
  logic       clk1;
  logic       trk2;
  logic [6:0] b2;
  logic       clk2;
  logic [9:0] code;
  logic       valid;

  ctrl dut (.*);

  always #(Period / 2.0) clk = ~clk;

  int failures = 0;
  int unknown_outputs = 0;
  logic checking_unknowns = 1'b0;

  // Converter model
  // The plan's ideal converter (scripts/nominal_args.py gives its
  // parameters); tests move comp1's offset through the model's own variable.
  real vin = 0.0;
  real vin_slope = 0.0;
  real vin_cm = 0.9;

  skorvi_model analog (.*);

  // Phase order
  // Every strobe comes at least half a period after the last sampling or
  // DAC edge that it depends on.
  realtime last_stage1_edge = 0;
  realtime last_stage2_edge = 0;
  realtime last_trk2_fall = 0;
  localparam realtime Margin = 0.001;

  always @(trk1 or b1 or dmy) last_stage1_edge = $realtime;
  always @(trk2 or b2) last_stage2_edge = $realtime;
  always @(negedge trk2) last_trk2_fall = $realtime;

  always @(posedge clk1) if (rst_n && $realtime - last_stage1_edge < Period / 2.0 - Margin) begin
    failures++;
    $display("FAIL %0t: stage-1 strobe %0.3f ns after its DAC edge", $realtime,
             $realtime - last_stage1_edge);
  end

  always @(posedge clk2) if (rst_n && $realtime - last_stage2_edge < Period / 2.0 - Margin) begin
    failures++;
    $display("FAIL %0t: stage-2 strobe %0.3f ns after its DAC edge", $realtime,
             $realtime - last_stage2_edge);
  end

  always @(posedge rst_ota) if (rst_n && (trk2 || $realtime - last_trk2_fall > Period)) begin
    failures++;
    $display("FAIL %0t: OTA reset before stage 2 sampled", $realtime);
  end

  always @(posedge amp) if (rst_n && $realtime - last_stage1_edge < Period / 2.0 - Margin) begin
    failures++;
    $display("FAIL %0t: amplification %0.3f ns after the last stage-1 DAC edge", $realtime,
             $realtime - last_stage1_edge);
  end

  always @(negedge trk1) if (rst_n && trk2 !== 1'b0) begin
    failures++;
    $display("FAIL %0t: stage 1 sampled while stage 2 tracked", $realtime);
  end

  // Unknown outputs
  always @(clk) if (checking_unknowns) begin
    if ($isunknown({trk1, b1, dmy, amp, rst_ota, clk1, trk2, b2, clk2, code, valid})) begin
      unknown_outputs++;
      $display("FAIL %0t: unknown output", $realtime);
    end
  end

  // Stage-2 code range
  int d2_min = 127;
  int d2_max = 0;
  always @(posedge valid) begin
    if (dut.b2 < d2_min) d2_min = dut.b2;
    if (dut.b2 > d2_max) d2_max = dut.b2;
  end

  // Conversion of one input
  // offset is comp1's, referred to the input
  task automatic convert(input real v, input real offset, input int expected, input int tolerance);
    int got;
    vin = v;
    analog.comp1_offset = offset * SummingShare;
    @(posedge valid);
    @(posedge valid);
    @(negedge clk);
    got = code;
    if (got < expected - tolerance || got > expected + tolerance) begin
      failures++;
      $display("FAIL vin %+0.5f V, comparator offset %+0.1f mV: code %0d, expected %0d",
               v, offset * 1e3, got, expected);
    end else begin
      $display("pass vin %+0.5f V, comparator offset %+0.1f mV: code %0d", v, offset * 1e3, got);
    end
  endtask

  function automatic int ideal_code(input real v);
    int k;
    k = $floor((v + 0.8) / Lsb);
    if (k < 0) k = 0;
    if (k > 1023) k = 1023;
    return k;
  endfunction

  function automatic real code_centre(input int k);
    return (k + 0.5) * Lsb - 0.8;
  endfunction

  int seed = 7;
  int k;

  initial begin

    $display("reset");
    repeat (3) @(posedge clk);
    @(negedge clk);
    checking_unknowns = 1'b1;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;

    $display("codes at the review's inputs");
    // 0.30 V lies on the edge between codes 703 and 704.
    convert(0.30, 0.0, 704, 1);
    convert(-0.79, 0.0, 6, 0);

    $display("code centres across full scale");
    for (int n = 0; n < 24; n++) begin
      k = $urandom(seed) % 1024;
      seed = seed + 1;
      convert(code_centre(k), 0.0, k, 0);
    end
    convert(code_centre(0), 0.0, 0, 0);
    convert(code_centre(1023), 0.0, 1023, 0);

    $display("stage-1 comparator offset of either sign at the edge of the redundancy");
    // 50 LSB of offset moves the stage-2 codes to within 8 of their ends.
    for (int n = 0; n < 16; n++) begin
      convert(code_centre(100 + 50 * n + n), EdgeOffset, 100 + 50 * n + n, 0);
      convert(code_centre(120 + 50 * n + n), -EdgeOffset, 120 + 50 * n + n, 0);
    end
    if (d2_min > 8 || d2_max < 119) begin
      failures++;
      $display("FAIL stage-2 codes spanned only %0d to %0d", d2_min, d2_max);
    end else begin
      $display("stage-2 codes spanned %0d to %0d", d2_min, d2_max);
    end

    $display("over-range inputs clip and the next conversion recovers");
    convert(0.95, 0.0, 1023, 0);
    convert(code_centre(300), 0.0, 300, 0);
    convert(-0.95, 0.0, 0, 0);
    convert(code_centre(700), 0.0, 700, 0);
    convert(0.81, EdgeOffset, 1023, 0);
    convert(code_centre(5), 0.0, 5, 0);
    convert(-0.81, -EdgeOffset, 0, 0);
    convert(code_centre(1018), 0.0, 1018, 0);

    $display("reset in mid conversion");
    repeat (5) @(posedge clk);
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    convert(0.30, 0.0, 704, 1);

    $display("failures = %0d", failures);
    $display("reset_unknown_outputs = %0d", unknown_outputs);
    // +strict turns a failure into a non-zero exit; signoff reads the figures
    if ((failures != 0 || unknown_outputs != 0) && $test$plusargs("strict")) $fatal(1, "ctrl_tb failed");
    $finish;
  end

endmodule
