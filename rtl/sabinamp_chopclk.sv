// ----------------------------------------------------------------------------
// sabinamp_chopclk.sv    chopper clock divider and ADC strobe
// ----------------------------------------------------------------------------

module sabinamp_chopclk (
    input  logic clk,
    input  logic pd,
    input  logic chop,
    output logic ph,
    output logic phb,
    output logic sample
);

    logic run;
    logic gated_clk;
    logic armed, started;
    logic middle;
    logic phase, phase_n;
    logic phase_next;

    assign run = chop & ~pd;

    // Clock gate
    // A static AND replaces the kit's latch gate, whose clock inverters draw
    // about 60 nA from a running clk with run low. An early edge can only pass
    // while run changes, as every flop enters or leaves reset, and the
    // synchroniser absorbs it.
    sg13g2_and2_1 gate (.X(gated_clk), .A(run), .B(clk));

    // Reset synchroniser
    always_ff @(posedge gated_clk or negedge run) begin
        if (!run) begin
            armed   <= 1'b0;
            started <= 1'b0;
        end else begin
            armed   <= 1'b1;
            started <= armed;
        end
    end

    // Divide by four and strobe
    always_ff @(posedge gated_clk or negedge started) begin
        if (!started) begin
            middle <= 1'b0;
            sample <= 1'b0;
        end else begin
            middle <= ~middle;
            sample <= middle;
        end
    end

    assign phase_next = phase_n ^ middle;

    // Phase flop and matched output buffers
    sg13g2_dfrbp_1 phase_flop (
        .Q(phase), .Q_N(phase_n), .CLK(gated_clk), .D(phase_next), .RESET_B(started)
    );
    sg13g2_buf_2 ph_buffer  (.X(ph),  .A(phase));
    sg13g2_buf_2 phb_buffer (.X(phb), .A(phase_n));

endmodule
