// Skorvi analog real-number model
`timescale 1ns / 1ps

// Stands for spice/skorvi_analog.sp around the conversion logic. Every
// parameter comes from the block runs of scripts/model_params.py at one
// corner and arrives as a plusarg (name=value); a missing one stops the run.
// Voltages are differential unless a name says otherwise, times in seconds;
// ota_vo_max_n_v is the negative clip level, with its sign.
module skorvi_model (
  input  real        vin,        // differential input, V
  input  real        vin_slope,  // its slope, V/s, for the sampling lag
  input  real        vin_cm,     // input common mode, V
  input  logic       trk1,
  input  logic [5:0] b1,
  input  logic       dmy,
  input  logic       amp,
  input  logic       rst_ota,
  input  logic       clk1,
  input  logic       trk2,
  input  logic [6:0] b2,
  input  logic       clk2,
  output logic       cmp1,
  output logic       cmp2
);

  // Parameters
  // s1_*: share of each stage-1 bottom-plate group in its summing node,
  // bits 5..0, dummy (6) and flip section (7); s2_*: share of each stage-2
  // group in its top plate, bits 6..0, dummy (7) and extra capacitor (8).
  real s1p[0:7], s1n[0:7];
  real s2p[0:8], s2n[0:8];
  real vref, vcm_in, vocm;
  real a0_m, a0_z, a0_p;
  real tau, slew, vo_max_p, vo_max_n;
  real comp1_offset, comp2_offset;
  real s1_noise, ota_noise, s2_noise, comp1_noise, comp2_noise;
  real samp_tau0, samp_tau1, samp_tau2;
  integer seed;

  function automatic real param(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("error: model parameter %s is missing", name);
      $fatal(1);
    end
    return value;
  endfunction

  string s1_names[0:7] = '{"b5", "b4", "b3", "b2", "b1", "b0", "bd", "bf"};
  string s2_names[0:8] = '{"b6", "b5", "b4", "b3", "b2", "b1", "b0", "bd", "bx"};

  initial begin
    for (int k = 0; k < 8; k++) begin
      s1p[k] = param({"s1_p_", s1_names[k]});
      s1n[k] = param({"s1_n_", s1_names[k]});
    end
    for (int k = 0; k < 9; k++) begin
      s2p[k] = param({"s2_p_", s2_names[k]});
      s2n[k] = param({"s2_n_", s2_names[k]});
    end
    vref         = param("vref_v");
    vcm_in       = param("vcm_in_v");
    vocm         = param("ota_vocm_v");
    a0_m         = param("ota_a0_m");
    a0_z         = param("ota_a0_z");
    a0_p         = param("ota_a0_p");
    tau          = param("res_tau_s");
    slew         = param("ota_sr_v_per_s");
    vo_max_p     = param("ota_vo_max_p_v");
    vo_max_n     = param("ota_vo_max_n_v");
    comp1_offset = param("comp1_offset_v");
    comp2_offset = param("comp2_offset_v");
    s1_noise     = param("s1_noise_v");
    ota_noise    = param("ota_noise_v");
    s2_noise     = param("s2_noise_v");
    comp1_noise  = param("comp1_noise_v");
    comp2_noise  = param("comp2_noise_v");
    samp_tau0    = param("samp_tau0_s");
    samp_tau1    = param("samp_tau1_s");
    samp_tau2    = param("samp_tau2_s");
    seed         = $rtoi(param("seed"));
  end

  // Gaussian draw, sigma 1
  function automatic real gauss();
    return $itor($dist_normal(seed, 0, 1000000)) * 1.0e-6;
  endfunction

  // Stage-1 sampling
  // The network trails the input by a level-dependent lag. The static terms
  // of the same fit are not used: its read-out takes the DAC as ideal, and
  // the array's drawn shares below already hold the static transfer.
  real vs, vs_cm;
  always @(negedge trk1) begin
    real lag;
    #0;
    lag = samp_tau0 + samp_tau1 * vin + samp_tau2 * vin * vin;
    vs = vin - lag * vin_slope + s1_noise * gauss();
    vs_cm = vin_cm;
  end

  // Bottom-plate levels, p and n side
  // Bit high: p plate on vref, n plate on vssa. Dummy: p plate on vssa until
  // dmy, n plate on vref. The flip plates sit on vref until amplification.
  // Written out bit by bit: Icarus runs a loop over the real arrays at about
  // half this speed, and the ramp calls this seven times a conversion. The
  // terms add in the loop's order, so the sums are the same to the last bit.
  function automatic real summing_difference(input logic [5:0] bits, input logic dummy);
    real sp, sn, xp, xn;
    sp = vs_cm + vs / 2.0;
    sn = vs_cm - vs / 2.0;
    xp = s1p[0] * ((bits[5] ? vref : 0.0) - sp);
    xn = s1n[0] * ((bits[5] ? 0.0 : vref) - sn);
    xp += s1p[1] * ((bits[4] ? vref : 0.0) - sp);
    xn += s1n[1] * ((bits[4] ? 0.0 : vref) - sn);
    xp += s1p[2] * ((bits[3] ? vref : 0.0) - sp);
    xn += s1n[2] * ((bits[3] ? 0.0 : vref) - sn);
    xp += s1p[3] * ((bits[2] ? vref : 0.0) - sp);
    xn += s1n[3] * ((bits[2] ? 0.0 : vref) - sn);
    xp += s1p[4] * ((bits[1] ? vref : 0.0) - sp);
    xn += s1n[4] * ((bits[1] ? 0.0 : vref) - sn);
    xp += s1p[5] * ((bits[0] ? vref : 0.0) - sp);
    xn += s1n[5] * ((bits[0] ? 0.0 : vref) - sn);
    xp += s1p[6] * ((dummy ? vref : 0.0) - sp);
    xn += s1n[6] * (vref - sn);
    return xn - xp;
  endfunction

  // comp1, positive input on xn
  always @(posedge clk1) begin
    cmp1 <= summing_difference(b1, dmy) + comp1_noise * gauss() > comp1_offset;
  end

  // Residue amplification
  // Vo (1/A + beta) = D + (s1n_f - s1p_f)(vocm - vref), beta the mean flip
  // share; A(Vo) from the three measured points; then linear settling with
  // slewing over the window until stage 2 samples.
  function automatic real gain_at(input real vo);
    real x;
    x = vo / 0.5;
    if (x > 1.0) x = 1.0;
    if (x < -1.0) x = -1.0;
    return a0_z + x * (a0_p - a0_m) / 2.0 + x * x * ((a0_p + a0_m) / 2.0 - a0_z);
  endfunction

  real vo_final;
  realtime amp_start;
  always @(posedge amp) begin
    real d, beta, vo;
    amp_start = $realtime;
    d = summing_difference(b1, dmy) + (s1n[7] - s1p[7]) * (vocm - vref);
    beta = (s1p[7] + s1n[7]) / 2.0;
    vo = d / beta;
    repeat (3) vo = d / (beta + 1.0 / gain_at(vo));
    if (vo > vo_max_p) vo = vo_max_p;
    if (vo < vo_max_n) vo = vo_max_n;
    vo_final = vo;
  end

  function automatic real settled(input real target, input real t);
    real linear_edge, t_slew, left;
    linear_edge = slew * tau;
    if ((target < 0.0 ? -target : target) <= linear_edge) return target * (1.0 - $exp(-t / tau));
    t_slew = ((target < 0.0 ? -target : target) - linear_edge) / slew;
    if (t < t_slew) return (target < 0.0 ? -slew : slew) * t;
    left = linear_edge * $exp(-(t - t_slew) / tau);
    return target < 0.0 ? target + left : target - left;
  endfunction

  // Stage-2 sampling
  real vo_s;
  always @(negedge trk2) begin
    real t;
    t = ($realtime - amp_start) * 1.0e-9;
    vo_s = (amp ? settled(vo_final, t) : 0.0) + ota_noise * gauss() + s2_noise * gauss();
  end

  // Stage-2 top plates
  // Bit high: p plate on vref, n plate on vssa. Dummy: p on vssa, n on vref.
  // The extra capacitor sits on vref on both sides.
  // Written out bit by bit, as summing_difference
  function automatic real top_difference(input logic [6:0] bits);
    real vop, von, tp, tn;
    vop = vocm + vo_s / 2.0;
    von = vocm - vo_s / 2.0;
    tp = s2p[0] * ((bits[6] ? vref : 0.0) - vop);
    tn = s2n[0] * ((bits[6] ? 0.0 : vref) - von);
    tp += s2p[1] * ((bits[5] ? vref : 0.0) - vop);
    tn += s2n[1] * ((bits[5] ? 0.0 : vref) - von);
    tp += s2p[2] * ((bits[4] ? vref : 0.0) - vop);
    tn += s2n[2] * ((bits[4] ? 0.0 : vref) - von);
    tp += s2p[3] * ((bits[3] ? vref : 0.0) - vop);
    tn += s2n[3] * ((bits[3] ? 0.0 : vref) - von);
    tp += s2p[4] * ((bits[2] ? vref : 0.0) - vop);
    tn += s2n[4] * ((bits[2] ? 0.0 : vref) - von);
    tp += s2p[5] * ((bits[1] ? vref : 0.0) - vop);
    tn += s2n[5] * ((bits[1] ? 0.0 : vref) - von);
    tp += s2p[6] * ((bits[0] ? vref : 0.0) - vop);
    tn += s2n[6] * ((bits[0] ? 0.0 : vref) - von);
    tp += s2p[7] * (0.0 - vop) + s2p[8] * (vref - vop);
    tn += s2n[7] * (vref - von) + s2n[8] * (vref - von);
    return tn - tp;
  endfunction

  // comp2, positive input on topn
  always @(posedge clk2) begin
    cmp2 <= top_difference(b2) + comp2_noise * gauss() > comp2_offset;
  end

  initial begin
    cmp1 = 1'b0;
    cmp2 = 1'b0;
    vs = 0.0;
    vs_cm = 0.0;
    vo_s = 0.0;
    vo_final = 0.0;
    amp_start = 0;
  end

endmodule
