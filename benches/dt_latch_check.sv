// ============================================================================
// dt_latch_check.sv    Thermometer against unit-cell latch outputs
// ============================================================================

`timescale 1ps / 1ps

// Ports are kept to 32 bits or fewer, which is all the ivlng bridge can
// carry per port. The first d_cosim input node is clk, then rst_n, then
// therm[30] down to therm[0], then latch[30] down to latch[0].
module dt_latch_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [30:0] therm,
    input  logic [30:0] latch,
    output logic [7:0]  mismatches
);

    logic [1:0] skipped;

    // The thermometer register updates just after a rising edge and each
    // latch is transparent while CLK is low, so just before the next rising
    // edge both sides must hold the code loaded at the previous edge. The
    // first two edges after reset release are skipped while the pipeline
    // and the latches fill.
    //
    // The count reads 255 while reset is asserted and clears at the first
    // edge after release. A checker that never ran leaves its outputs at zero
    // from the start, which a bench can tell apart from a clean result.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            skipped    <= '0;
            mismatches <= 8'hFF;
        end else if (skipped != 2'd2) begin
            skipped    <= skipped + 2'd1;
            mismatches <= '0;
        end else if (therm !== latch && mismatches != 8'hFF) begin
            mismatches <= mismatches + 8'd1;
        end
    end

endmodule
