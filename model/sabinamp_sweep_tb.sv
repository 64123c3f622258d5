// ----------------------------------------------------------------------------
// sabinamp_sweep_tb.sv    self-checking NTC bridge sweep of the model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

`ifndef SABINAMP_PARAMS
`define SABINAMP_PARAMS
`endif

module sabinamp_sweep_tb;

  // bridge
  localparam real bridge_high_v = 0.45;
  localparam real bridge_low_v  = 0.35;
  localparam real arm_ohm       = 100e3;
  localparam real ntc_ohm       = 100e3;
  localparam real ntc_beta_k    = 3450.0;

  // sweep and pd schedule
  localparam real first_c       = -20.0;
  localparam real last_c        = 85.0;
  localparam real ramp_c_us     = 2e-3;
  localparam real sample_us     = 1.0;
  localparam real settle_us     = 200.0;
  localparam real unknown_us    = 100.0;
  localparam real pd_at_c       = 30.0;
  localparam real pd_for_us     = 1000.0;

  // checks
  localparam real gain          = 20.0;
  localparam real linear_v      = 12e-3;
  localparam real gain_rel      = 0.03;
  localparam real noise_v       = 5e-3;
  localparam real limit_tol_v   = 1e-3;
  localparam real pd_tol_v      = 1e-6;
  localparam real clip_v        = 0.2;
  localparam real gain_low      = 19.06;
  localparam real gain_high     = 20.89;
  localparam real gain_low_c    = 12.5;
  localparam real gain_high_c   = 38.5;
  localparam integer printed    = 20;
  localparam integer csv_rows   = 1000;

  real  inp, inn, \ref = 0.45, vdd = 1.2;
  real  out;
  logic pd = 1'b1;

  real    temp_c, differential_v, released_us, now_us, measured;
  integer errors = 0;
  integer csv = 0, every, row = 0;
  bit     low_measured = 0, high_measured = 0, powered_down = 0;
  string  csv_name;

  sabinamp `SABINAMP_PARAMS dut (
    .inp(inp), .inn(inn), .\ref (\ref ), .vdd(vdd), .pd(pd), .out(out)
  );

  function automatic real bridge_inp(input real celsius);
    real ntc;
    ntc = ntc_ohm * $exp(ntc_beta_k * (1.0 / (273.15 + celsius) - 1.0 / 298.15));
    return bridge_low_v + (bridge_high_v - bridge_low_v) * arm_ohm / (arm_ohm + ntc);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic fail(input string message);
    errors = errors + 1;
    if (errors <= printed)
      $display("ERROR: %0.1f us, %0.2f C: %s", $realtime / 1.0e3, temp_c, message);
  endtask

  function automatic bit settled;
    return pd === 1'b0 && now_us >= released_us + dut.wake_us + settle_us;
  endfunction

  // one sample at temp_c
  task automatic advance;
    inp            = bridge_inp(temp_c);
    inn            = (bridge_high_v + bridge_low_v) / 2.0;
    differential_v = inp - inn;
    #(sample_us * 1.0e3);
    now_us = $realtime / 1.0e3;

    if (out != out)
      fail("out is NaN");
    else if (pd === 1'b1) begin
      if (magnitude(out - dut.out_pd_v) > pd_tol_v)
        fail($sformatf("out %0.4f V in power-down, not %0.4f V", out, dut.out_pd_v));
    end else if (pd === 1'b0) begin
      if (out < 0.0 || out > vdd)
        fail($sformatf("out %0.4f V outside 0 to %0.3f V", out, vdd));
      else if (now_us < released_us + dut.wake_us - sample_us) begin
        if (magnitude(out - dut.out_pd_v) > pd_tol_v)
          fail($sformatf("out %0.4f V in wake-up, not %0.4f V", out, dut.out_pd_v));
      end else if (out < dut.out_low_v - limit_tol_v
                   || out > vdd - dut.out_headroom_v + limit_tol_v)
        fail($sformatf("out %0.4f V outside the limits %0.3f to %0.3f V",
                       out, dut.out_low_v, vdd - dut.out_headroom_v));
      if (settled() && magnitude(differential_v) <= linear_v
          && magnitude(out - \ref - gain * differential_v)
             > gain_rel * gain * magnitude(differential_v) + noise_v)
        fail($sformatf("out %0.4f V, expected %0.4f V", out, \ref + gain * differential_v));
    end
  endtask

  task automatic check_clipped(input real sign);
    if (!settled())
      fail("end of the sweep not settled");
    else if (sign * (out - \ref ) <= clip_v)
      fail($sformatf("out %0.4f V not %s %0.3f V", out, sign > 0.0 ? "above" : "below",
                     \ref + sign * clip_v));
  endtask

  task automatic check_gain(input real celsius, inout bit measured_here);
    if (!measured_here && temp_c >= celsius) begin
      measured_here = 1;
      measured      = (out - \ref ) / differential_v;
      if (!settled())
        fail($sformatf("gain at %0.1f C not measured", celsius));
      else if (measured < gain_low || measured > gain_high)
        fail($sformatf("gain %0.3f V/V at %0.1f C outside %0.2f to %0.2f", measured, celsius,
                       gain_low, gain_high));
    end
  endtask

  initial begin
    if (!$value$plusargs("vdd=%f", vdd))
      vdd = 1.2;
    if ($value$plusargs("csv=%s", csv_name)) begin
      csv = $fopen(csv_name, "w");
      if (csv == 0)
        $fatal(1, "cannot open %0s", csv_name);
      $fdisplay(csv, "temp_c,vd_v,out_v");
    end
    every = $rtoi((last_c - first_c) / ramp_c_us / sample_us / csv_rows) + 1;

    // release, held at the cold end
    temp_c      = first_c;
    released_us = 0.0;
    pd          = $test$plusargs("pd_unknown") ? 1'bx : 1'b0;
    while ($realtime < unknown_us * 1.0e3)
      advance();
    if (pd !== 1'b0) begin
      pd          = 1'b0;
      released_us = $realtime / 1.0e3;
    end
    while ($realtime < (unknown_us + dut.wake_us + settle_us) * 1.0e3)
      advance();
    check_clipped(-1.0);

    // ramp with one power-down on the way
    while (temp_c < last_c) begin
      temp_c = temp_c + ramp_c_us * sample_us;
      if (temp_c >= pd_at_c && !powered_down) begin
        powered_down = 1;
        pd           = 1'b1;
        repeat ($rtoi(pd_for_us / sample_us))
          advance();
        pd          = 1'b0;
        released_us = $realtime / 1.0e3;
      end
      advance();
      check_gain(gain_low_c, low_measured);
      check_gain(gain_high_c, high_measured);
      // the curve leaves out the wake after the power-down
      if (csv != 0 && row % every == 0 && $realtime >= (released_us + dut.wake_us) * 1.0e3)
        $fdisplay(csv, "%0.3f,%0.6f,%0.6f", temp_c, differential_v, out);
      row = row + 1;
    end

    // held at the hot end
    temp_c = last_c;
    repeat ($rtoi(settle_us / sample_us))
      advance();
    check_clipped(1.0);

    if (errors > printed)
      $display("%0d further errors not printed", errors - printed);
    $display("sweep_errors = %0d", errors);
    if (csv != 0)
      $fclose(csv);
    $finish;
  end

endmodule
