// ----------------------------------------------------------------------------
// sabinamp_chopclk.sv    chopper clock logic: core and always-on stage
// ----------------------------------------------------------------------------

module sabinamp_chopclk (
    input  logic clk,
    input  logic pd,
    input  logic chop,
    output wire  ph,
    output wire  phb,
    output wire  sample
);

    wire chop_n, run, resetn;
    wire phase, strobe;
    wire phase_n, drive_p, drive_n, strobe_n;

    // Always-on stage
    // vddl has no logic view, so it counts as up whenever pd is low and resetn
    // follows run. The transistor bench times resetn against the vddl ramp.
    not  chop_inverter (chop_n, chop);
    nor  run_gate      (run, pd, chop_n);
    buf  reset_release (resetn, run);

    nand phase_gate    (phase_n, phase, resetn);
    buf  phase_pass    (drive_p, phase_n);
    not  phase_split   (drive_n, phase_n);
    not  ph_driver     (ph, drive_p);
    not  phb_driver    (phb, drive_n);

    nand strobe_gate   (strobe_n, strobe, resetn);
    not  sample_driver (sample, strobe_n);

    // Core on vddl
    sabinamp_chopcore core (.clk(clk), .resetn(resetn), .phase(phase), .strobe(strobe));

endmodule
