// Converter model bench: rtl/ctrl.sv around the analog model
`timescale 1ns / 1ps

// Converts a list of inputs, one a conversion, and writes "input code" a
// line to +out. +mode=list takes +count and +v0 .. +vN-1; +mode=sine takes
// +count, +cycles and +amp (a coherent sine, one point a conversion);
// +mode=ramp takes +count, +vstart and +vstop. +vin_cm is the input common
// mode. The model reads its own parameters from the same plusargs.
module model_tb;

  localparam real Period = 1000.0 / 120.0;
  localparam real FrameRate = 120.0e6 / 16.0;
  localparam real Pi = 3.14159265358979;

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
  real        vin = 0.0;
  real        vin_slope = 0.0;
  real        vin_cm = 0.0;

  ctrl dut (.*);
  skorvi_model analog (.*);

  always #(Period / 2.0) clk = ~clk;

  string mode;
  int kind;  // 0 list, 1 sine, 2 ramp
  string out_path;
  int count;
  real cycles, amplitude, vstart, vstop;

  function automatic real arg(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("error: plusarg %s is missing", name);
      $fatal(1);
    end
    return value;
  endfunction

  // Input of conversion n
  function automatic real level(input int n);
    if (kind == 1) return amplitude * $sin(2.0 * Pi * cycles * n / count);
    if (kind == 2) return vstart + (vstop - vstart) * n / (count - 1);
    return arg($sformatf("v%0d", n));
  endfunction

  function automatic real slope(input int n);
    if (kind == 1)
      return amplitude * 2.0 * Pi * (cycles / count) * FrameRate * $cos(2.0 * Pi * cycles * n / count);
    return 0.0;
  endfunction

  // Inputs in flight, oldest first
  real sampled[$];
  int next_input = 0;
  int written = 0;
  int fd;

  // Next input while the stage tracks
  always @(posedge trk1) if (rst_n && next_input < count) begin
    vin = level(next_input);
    vin_slope = slope(next_input);
  end

  always @(negedge trk1) if (rst_n) begin
    if (next_input < count) sampled.push_back(vin);
    next_input++;
  end

  always @(posedge valid) if (sampled.size() > 0) begin
    @(negedge clk);
    $fdisplay(fd, "%.9f %0d", sampled.pop_front(), code);
    written++;
    if (written % 8192 == 0) $display("model_tb: %0d of %0d codes", written, count);
  end

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "list";
    if (!$value$plusargs("out=%s", out_path)) begin
      $display("error: plusarg out is missing");
      $fatal(1);
    end
    count = $rtoi(arg("count"));
    vin_cm = arg("vin_cm");
    kind = 0;
    if (mode == "sine") begin
      kind = 1;
      cycles = arg("cycles");
      amplitude = arg("amp");
    end else if (mode == "ramp") begin
      kind = 2;
      vstart = arg("vstart");
      vstop = arg("vstop");
    end else if (mode != "list") begin
      $display("error: unknown mode %s", mode);
      $fatal(1);
    end
    fd = $fopen(out_path, "w");
    if (fd == 0) begin
      $display("error: can't write %s", out_path);
      $fatal(1);
    end
    vin = level(0);
    vin_slope = slope(0);
    $display("model_tb: %s, %0d conversions", mode, count);
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    wait (written == count);
    $fclose(fd);
    $display("model_tb: done");
    $finish;
  end

endmodule
