// ----------------------------------------------------------------------------
// sabinamp_chopcore.sv    chopper clock core: divide by four, strobe
// ----------------------------------------------------------------------------

module sabinamp_chopcore (
    input  logic clk,
    input  logic resetn,
    output logic phase,
    output logic strobe
);

    logic gated_clk;
    logic armed, started;
    logic middle;

    // Clock gate
    // A static AND stops clk ahead of every flop while resetn is low. An early
    // edge can only pass while resetn rises, and the synchroniser absorbs it.
    sg13g2_and2_1 gate (.X(gated_clk), .A(resetn), .B(clk));

    // Reset synchroniser
    always_ff @(posedge gated_clk or negedge resetn) begin
        if (!resetn) begin
            armed   <= 1'b0;
            started <= 1'b0;
        end else begin
            armed   <= 1'b1;
            started <= armed;
        end
    end

    // Divide by four and strobe
    // phase turns on the edge that clears middle, and strobe rises one clk
    // cycle later, in the middle of the half period.
    always_ff @(posedge gated_clk or negedge started) begin
        if (!started) begin
            middle <= 1'b0;
            strobe <= 1'b0;
            phase  <= 1'b0;
        end else begin
            middle <= ~middle;
            strobe <= middle;
            phase  <= phase ^ ~middle;
        end
    end

endmodule
