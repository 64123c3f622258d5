// ----------------------------------------------------------------------------
// sabinamp_chopcore_icarus.sv    clock core gate netlist for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns/10ps

// d_cosim maps scalar ports in this order, inputs first.
module sabinamp_chopcore_icarus (
    input  wire  clk,
    input  wire  resetn,
    output logic phase   = 1'bz,
    output logic strobe  = 1'bz,
    output logic unknown = 1'bz
);

    wire core_phase, core_strobe;

    sabinamp_chopcore core (
        .clk    (clk),
        .resetn (resetn),
        .phase  (core_phase),
        .strobe (core_strobe)
    );

    // Outputs to ngspice
    // ivlng reports only changes made after the simulation has started, and the
    // flops' initial x settles before that, so a core that is never reset would
    // read as 0. The outputs therefore start at z and are set again at time 0.
    // $isunknown of a concatenation returned 1 with every bit known in
    // Icarus 13, so the reduction XOR is compared with x instead.
    always_comb begin
        phase   = core_phase;
        strobe  = core_strobe;
        unknown = (^{core_phase, core_strobe}) === 1'bx;
    end

endmodule
