// ----------------------------------------------------------------------------
// sabinamp_recovery_tb.sv    overdrive recovery of the model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

`ifndef SABINAMP_PARAMS
`define SABINAMP_PARAMS
`endif

module sabinamp_recovery_tb;

  localparam real bridge_v    = 0.40;
  localparam real overdrive_v = 40e-3;
  localparam real hold_us     = 500.0;
  localparam real window_us   = 2000.0;
  localparam real settle_us   = 200.0;
  localparam real sample_us   = 0.1;
  localparam real band_v      = 1e-3;

  real  inp = bridge_v, inn = bridge_v, \ref = 0.45, vdd = 1.2;
  real  out, final_out;
  logic pd = 1'b1;

  real recovery_us, worst_us;

  // The twin sees no step and draws the same noise from the same seed, so
  // its output is the final value with the noise of the main channel.
  sabinamp `SABINAMP_PARAMS dut (
    .inp(inp), .inn(inn), .\ref (\ref ), .vdd(vdd), .pd(pd), .out(out)
  );
  sabinamp `SABINAMP_PARAMS twin (
    .inp(inn), .inn(inn), .\ref (\ref ), .vdd(vdd), .pd(pd), .out(final_out)
  );

  task automatic advance;
    #(sample_us * 1.0e3);
    if (out != out || final_out != final_out)
      $fatal(1, "out is NaN at %0.1f us", $realtime / 1.0e3);
  endtask

  task automatic overdrive(input real differential_v, output real settled_us);
    real back_us, last_out_us;

    inp = bridge_v + differential_v;
    repeat ($rtoi(hold_us / sample_us))
      advance();

    // last sample outside the band
    inp         = bridge_v;
    back_us     = $realtime / 1.0e3;
    last_out_us = back_us;
    repeat ($rtoi(window_us / sample_us)) begin
      advance();
      if (out - final_out > band_v || final_out - out > band_v)
        last_out_us = $realtime / 1.0e3;
    end
    // inside the band for at least the last quarter of the window
    if ($realtime / 1.0e3 - last_out_us < window_us / 4.0)
      $fatal(1, "out left %0.1f mV of its final value %0.1f us after the step",
             band_v * 1.0e3, last_out_us - back_us);
    settled_us = last_out_us + sample_us - back_us;
    $display("recovery after %+0.0f mV: %0.2f us", differential_v * 1.0e3, settled_us);
  endtask

  initial begin
    if (!$value$plusargs("vdd=%f", vdd))
      vdd = 1.2;

    pd = 1'b0;
    while ($realtime < (dut.wake_us + settle_us) * 1.0e3)
      advance();

    overdrive(overdrive_v, worst_us);
    overdrive(-overdrive_v, recovery_us);
    if (recovery_us > worst_us)
      worst_us = recovery_us;

    $display("model_recovery_us = %.2f", worst_us);
    $finish;
  end

endmodule
