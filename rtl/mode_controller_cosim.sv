// d_cosim wrapper: one input vector and one output vector, each indexed in the order of the bridge list.
`timescale 1ns / 1ps

module mode_controller_cosim (
    input  logic [0:3] in_bus,
    output logic [0:7] out_bus
);

    logic [1:0] sel;

    mode_controller controller (
        .clk     (in_bus[0]),
        .rst_n   (in_bus[1]),
        .stu     (in_bus[2]),
        .test    (in_bus[3]),
        .ramp_rst(out_bus[0]),
        .force_1x(out_bus[1]),
        .freeze  (out_bus[2]),
        .sel     (sel),
        .read_en (out_bus[5]),
        .wake    (out_bus[6]),
        .min_burst(out_bus[7])
    );

    assign out_bus[3] = sel[0];
    assign out_bus[4] = sel[1];

endmodule
