// ============================================================================
// dt_thermometer.sv    Registered 5-to-31 thermometer decoder
// ============================================================================

module dt_thermometer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  code,
    output logic [30:0] therm
);

    localparam logic [30:0] RESET_THERM = 31'h0000_FFFF;   // code 16

    logic [30:0] decoded;

    // Bit i is set for code > i
    for (genvar i = 0; i < 31; i++) begin : g_decode
        assign decoded[i] = code > 5'(i);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            therm <= RESET_THERM;
        else
            therm <= decoded;
    end

endmodule
