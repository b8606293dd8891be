// ============================================================================
// dt_dac_model.sv      Unary current DAC into two load resistors
// ============================================================================

module dt_dac_model (
    input  logic [30:0] therm,
    input  real         current [0:30],
    input  real         rp,
    input  real         rn,
    output real         vin
);

    real vp;
    real vn;

    always @* begin : steer
        real into_p;
        real into_n;

        into_p = 0.0;
        into_n = 0.0;
        for (int k = 0; k < 31; k++) begin
            if (therm[k])
                into_p = into_p + current[k];
            else
                into_n = into_n + current[k];
        end

        vp  = rp * into_p;
        vn  = rn * into_n;
        vin = vp - vn;
    end

endmodule
