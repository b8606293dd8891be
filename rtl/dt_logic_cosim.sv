// ============================================================================
// dt_logic_cosim.sv    Logic wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ps / 1ps

// d_cosim lists vector bits MSB first, so the first node of each bridge is
// din[18] (DEM) and dout[30] (THERM30). One vector each way, because
// vlnggen reorders ports.
module dt_logic_cosim (
    input  logic [18:0] din,
    output logic [30:0] dout
);

    dt_logic u_logic (
        .CLK   (din[0]),
        .RST_N (din[1]),
        .WORD  (din[17:2]),
        .DEM   (din[18]),
        .THERM (dout)
    );

endmodule
