// ============================================================================
// dt_thermometer.sv    Registered thermometer or data-weighted cell selection
// ============================================================================

module dt_thermometer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dem,
    input  logic [4:0]  code,
    output logic [30:0] therm
);

    localparam logic [30:0] RESET_THERM = 31'h0000_FFFF;   // code 16

    logic [30:0] plain;
    logic [61:0] doubled;
    logic [30:0] rotated;
    logic [4:0]  pointer;
    logic [5:0]  advanced;
    logic [4:0]  pointer_next;

    // Bit i is set for code > i
    for (genvar i = 0; i < 31; i++) begin : g_decode
        assign plain[i] = code > 5'(i);
    end

    // Data-weighted averaging switches on the code cells from the pointer on,
    // so rotated[i] = plain[(i - pointer) mod 31]. The doubled vector holds
    // plain twice, and a right shift by 31 - pointer picks that rotation.
    assign doubled = {plain, plain};
    assign rotated = 31'(doubled >> (6'd31 - {1'b0, pointer}));

    // pointer + code is at most 30 + 31, so one conditional subtraction wraps it
    assign advanced     = {1'b0, pointer} + {1'b0, code};
    assign pointer_next = (advanced >= 6'd31) ? 5'(advanced - 6'd31) : advanced[4:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            therm   <= RESET_THERM;
            pointer <= 5'd0;
        end else begin
            therm   <= dem ? rotated : plain;
            pointer <= dem ? pointer_next : 5'd0;
        end
    end

endmodule
