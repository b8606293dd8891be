// ============================================================================
// dt_logic.sv          Modulator and thermometer decoder
// ============================================================================

module dt_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [15:0] WORD,
    input  logic        DEM,        // static: 0 thermometer, 1 data-weighted averaging
    output logic [30:0] THERM
);

    logic [4:0] code;

    dt_modulator u_modulator (
        .clk   (CLK),
        .rst_n (RST_N),
        .word  (WORD),
        .code  (code)
    );

    dt_thermometer u_thermometer (
        .clk   (CLK),
        .rst_n (RST_N),
        .dem   (DEM),
        .code  (code),
        .therm (THERM)
    );

endmodule
