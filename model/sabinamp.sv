// ----------------------------------------------------------------------------
// sabinamp.sv    real-number model of the sabinamp channel
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module sabinamp #(
  // typical corner, from signoff sim signoff/sabinamp.toml model --corner tt
  parameter real    aol_a1          = 3214.8,
  parameter real    aol_a2          = 2230.1,
  parameter real    aol_a3          = 4225.0,
  parameter real    fbp_outp        = 0.525,
  parameter real    fbp_outn        = 0.475,
  parameter real    fbn_outp        = 0.475,
  parameter real    fbn_outn        = 0.525,
  parameter real    pmid_pin        = 0.499997,
  parameter real    pmid_ref        = 0.499997,
  parameter real    nmid_nin        = 0.499997,
  parameter real    nmid_fb         = 0.499997,
  parameter real    bw_hz           = 15528.0,
  parameter real    slew_rise_v_us  = 0.0601,
  parameter real    slew_fall_v_us  = 0.0798,
  parameter real    offset_v        = 20.9e-6,
  parameter real    noise_v_rthz    = 195.9e-9,
  parameter integer seed            = 1,
  parameter real    out_low_v       = 0.0446,
  parameter real    out_headroom_v  = 0.0490,
  parameter real    recover_hold_us = 2.3,
  parameter real    out_pd_v        = 0.4479,
  parameter real    wake_us         = 65.0,
  parameter real    step_us         = 0.5
) (
  input  real  inp,
  input  real  inn,
  // ref is a SystemVerilog keyword, so the port takes the escaped name.
  input  real  \ref ,
  input  real  vdd,
  input  logic pd,
  output real  out
);

  localparam real pi    = 3.141592653589793;
  localparam real step  = step_us * 1.0e3;
  localparam real alpha = 1.0 - $exp(-2.0 * pi * bw_hz * step_us * 1.0e-6);
  localparam real sigma = noise_v_rthz * $sqrt(1.0 / (2.0 * step_us * 1.0e-6));

  // Icarus takes no $bitstoreal in a constant, so NaN is held in a variable.
  real    nan = $bitstoreal(64'h7ff8_0000_0000_0000);
  integer noise_state = seed;

  real vin, outp, outn, det;
  real demand, low, high, target, change;
  real held, hold_until;
  real level = out_pd_v;
  real awake_at = wake_us * 1.0e3;
  bit  asleep = 1;
  bit  overdriven = 0;

  wire invalid = inp != inp || inn != inn || \ref  != \ref  || vdd != vdd || $isunknown(pd);

  assign out = invalid ? nan : pd ? out_pd_v : level;

  // Power-up counts as a release at time zero.
  always @(pd)
    if (pd === 1'b0)
      awake_at = $realtime + wake_us * 1.0e3;

  always #(step) begin
    vin = inp + offset_v + sigma * $dist_normal(noise_state, 0, 1000000) / 1.0e6;

    // A NaN input or an unknown pd leaves the state as it was.
    if (!invalid) begin
      // two buffers on the gain network
      det  = (1.0 / aol_a1 + fbp_outp) * (1.0 / aol_a2 + fbn_outn) - fbp_outn * fbn_outp;
      outp = ((1.0 / aol_a2 + fbn_outn) * vin - fbp_outn * inn) / det;
      outn = ((1.0 / aol_a1 + fbp_outp) * inn - fbn_outp * vin) / det;

      // difference amplifier on the quad
      demand = aol_a3 * (pmid_pin * outp + pmid_ref * \ref  - nmid_nin * outn)
             / (1.0 + aol_a3 * nmid_fb);

      // output limits and overdrive hold
      low    = out_low_v;
      high   = vdd - out_headroom_v;
      target = demand < low ? low : demand > high ? high : demand;
      if (target != demand) begin
        overdriven = 1;
        held       = target;
      end else if (overdriven) begin
        overdriven = 0;
        hold_until = $realtime + recover_hold_us * 1.0e3;
      end
      if (overdriven || $realtime < hold_until)
        target = held;

      // power-down, wake-up, then first order with slew limits
      if (pd || $realtime < awake_at) begin
        asleep = 1;
        level  = out_pd_v;
      end else if (asleep) begin
        asleep = 0;
        level  = target;
      end else begin
        change = alpha * (target - level);
        if (change >  slew_rise_v_us * step_us) change =  slew_rise_v_us * step_us;
        if (change < -slew_fall_v_us * step_us) change = -slew_fall_v_us * step_us;
        level = level + change;
      end
    end
  end

endmodule
