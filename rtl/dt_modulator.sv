// ============================================================================
// dt_modulator.sv      Second-order error-feedback modulator, 16 to 5 bits
// ============================================================================

module dt_modulator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] word,
    output logic [4:0]  code
);

    // ------------------------------------------------------------------------
    // Constants, 16 fraction bits
    // ------------------------------------------------------------------------

    localparam logic [20:0] LEVEL_OFFSET = 21'd163840;   // 2.5 LSB
    localparam logic [15:0] RESET_WORD   = 16'h8000;
    localparam logic [4:0]  RESET_CODE   = 5'd16;

    logic [15:0] word_q;
    logic [15:0] error_1;
    logic [15:0] error_2;
    logic [20:0] level;
    logic [20:0] sum;

    // ------------------------------------------------------------------------
    // Input register
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            word_q <= RESET_WORD;
        else
            word_q <= word;
    end

    // ------------------------------------------------------------------------
    // Level and error feedback
    // ------------------------------------------------------------------------

    // level = 2.5 + 26 * word / 65536, with 26 = 16 + 8 + 2
    assign level = LEVEL_OFFSET
                 + {1'b0,  word_q, 4'b0}
                 + {2'b0,  word_q, 3'b0}
                 + {4'b0,  word_q, 1'b0};

    // The sum stays within [1.5, 30.5) because both errors lie in [0, 1), so
    // unsigned 21-bit arithmetic is exact and no limiter is needed.
    assign sum = level + {4'b0, error_1, 1'b0} - {5'b0, error_2};

    // ------------------------------------------------------------------------
    // Quantizer and error registers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error_1 <= '0;
            error_2 <= '0;
            code    <= RESET_CODE;
        end else begin
            error_1 <= sum[15:0];
            error_2 <= error_1;
            code    <= sum[20:16];
        end
    end

endmodule
