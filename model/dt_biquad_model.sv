// ============================================================================
// dt_biquad_model.sv   Gm-C biquad, RK4 in clock sub-steps
// ============================================================================

module dt_biquad_model #(
    parameter real CLOCK_PERIOD = 8.138e-9    // s
) (
    input  logic clk,
    input  real  vin,
    input  real  gm1,
    input  real  gm2,
    input  real  gm3,
    input  real  gm4,
    input  real  gx,
    input  real  go,
    input  real  c1,
    input  real  c2,
    output real  vx,
    output real  vo
);

    localparam int  SUBSTEPS = 16;
    localparam real STEP     = CLOCK_PERIOD / SUBSTEPS;

    // States at the end of each sub-step of the last clock period
    real vx_steps [0:SUBSTEPS-1];
    real vo_steps [0:SUBSTEPS-1];

    initial begin
        vx = 0.0;
        vo = 0.0;
        for (int j = 0; j < SUBSTEPS; j++) begin
            vx_steps[j] = 0.0;
            vo_steps[j] = 0.0;
        end
    end

    // ------------------------------------------------------------------------
    // State equations
    // ------------------------------------------------------------------------

    function automatic real dx_dt(input real v, input real x, input real o);
        return (gm1 * v - gm2 * o - (gm3 + gx) * x) / c1;
    endfunction

    function automatic real do_dt(input real x, input real o);
        return (gm4 * x - go * o) / c2;
    endfunction

    // ------------------------------------------------------------------------
    // One clock period
    // ------------------------------------------------------------------------

    // The DAC moves only after this edge, so vin read here is the level that
    // was held over the period ending at the edge. The states are therefore
    // integrated up to the edge itself, never ahead of it.
    always @(posedge clk) begin : integrate
        real v, x, o;
        real kx1, ko1, kx2, ko2, kx3, ko3, kx4, ko4;

        v = vin;
        x = vx;
        o = vo;
        for (int j = 0; j < SUBSTEPS; j++) begin
            kx1 = dx_dt(v, x, o);
            ko1 = do_dt(x, o);
            kx2 = dx_dt(v, x + 0.5 * STEP * kx1, o + 0.5 * STEP * ko1);
            ko2 = do_dt(x + 0.5 * STEP * kx1, o + 0.5 * STEP * ko1);
            kx3 = dx_dt(v, x + 0.5 * STEP * kx2, o + 0.5 * STEP * ko2);
            ko3 = do_dt(x + 0.5 * STEP * kx2, o + 0.5 * STEP * ko2);
            kx4 = dx_dt(v, x + STEP * kx3, o + STEP * ko3);
            ko4 = do_dt(x + STEP * kx3, o + STEP * ko3);

            x = x + STEP / 6.0 * (kx1 + 2.0 * kx2 + 2.0 * kx3 + kx4);
            o = o + STEP / 6.0 * (ko1 + 2.0 * ko2 + 2.0 * ko3 + ko4);

            vx_steps[j] <= x;
            vo_steps[j] <= o;
        end

        vx <= x;
        vo <= o;
    end

endmodule
