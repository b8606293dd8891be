// ============================================================================
// dt_logic.sv          Modulator and thermometer decoder
// ============================================================================

module dt_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [15:0] WORD,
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
        .code  (code),
        .therm (THERM)
    );

endmodule
