// ----------------------------------------------------------------------------
// sabinamp_gain_tb.sv    10 Hz differential gain of the model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

`ifndef SABINAMP_PARAMS
`define SABINAMP_PARAMS
`endif

module sabinamp_gain_tb;

  localparam real pi          = 3.141592653589793;
  localparam real freq_hz     = 10.0;
  localparam real amplitude_v = 2.5e-3;
  localparam real common_v    = 0.40;
  localparam real sample_us   = 1.0;
  localparam real settle_us   = 1000.0;

  real  inp = common_v, inn = common_v, \ref = 0.45, vdd = 1.2;
  real  out;
  logic pd = 1'b1;

  real    start_us, now_us, angle, in_phase, quadrature, gain;
  integer count;

  sabinamp `SABINAMP_PARAMS dut (
    .inp(inp), .inn(inn), .\ref (\ref ), .vdd(vdd), .pd(pd), .out(out)
  );

  task automatic advance;
    #(sample_us * 1.0e3);
    if (out != out)
      $fatal(1, "out is NaN at %0.1f us", $realtime / 1.0e3);
  endtask

  initial begin
    if (!$value$plusargs("vdd=%f", vdd))
      vdd = 1.2;

    // release and settle
    pd = 1'b0;
    while ($realtime < (dut.wake_us + settle_us) * 1.0e3)
      advance();

    // sine on both inputs, one settling time, then one whole period
    start_us   = $realtime / 1.0e3;
    in_phase   = 0.0;
    quadrature = 0.0;
    count      = 0;
    now_us = 0.0;
    while (now_us < settle_us + 1.0e6 / freq_hz) begin
      angle = 2.0 * pi * freq_hz * now_us * 1.0e-6;
      if (now_us >= settle_us) begin
        in_phase   = in_phase + (out - \ref ) * $sin(angle);
        quadrature = quadrature + (out - \ref ) * $cos(angle);
        count      = count + 1;
      end
      inp = common_v + amplitude_v * $sin(angle);
      inn = common_v - amplitude_v * $sin(angle);
      advance();
      now_us = $realtime / 1.0e3 - start_us;
    end

    // amplitude over the differential peak, signed by the in-phase part
    in_phase   = 2.0 * in_phase / count;
    quadrature = 2.0 * quadrature / count;
    gain = $sqrt(in_phase * in_phase + quadrature * quadrature) / (2.0 * amplitude_v);
    if (in_phase < 0.0)
      gain = -gain;

    $display("model_gain = %.5f", gain);
    $display("model_gain_db = %.4f", 20.0 * $log10(gain < 0.0 ? -gain : gain));
    $finish;
  end

endmodule
