// -----------------------------------------------------------------------------
// calibration_cosim.sv   single-vector wrapper for d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// vlnggen reorders separate ports, so the logic is reached through exactly one
// input and one output vector. d_cosim hands its nodes over MSB first, so the
// node lists of the instance follow the concatenations below from left to right.
//
//   din  = {count[6:0], cmp, start, rst_n, clk}
//   dout = {done, pol, cal, trim[7:0]}

module calibration_cosim (
    input  logic [10:0] din,
    output logic [10:0] dout
);

    logic [7:0] trim;
    logic       cal;
    logic       pol;
    logic       done;

    calibration logic_core (
        .clk   (din[0]),
        .rst_n (din[1]),
        .start (din[2]),
        .cmp   (din[3]),
        .count (din[10:4]),
        .trim  (trim),
        .cal   (cal),
        .pol   (pol),
        .done  (done)
    );

    assign dout = {done, pol, cal, trim};

endmodule
