`timescale 1ns / 1ps

module colza_seq_cosim (
    input  wire [5:0] inputs,
    output wire [5:0] outputs
);

    // d_cosim hands the first node of each vector to bit 5
    colza_seq sequencer (
        .clk(inputs[5]),
        .rst_n(inputs[4]),
        .start(inputs[3]),
        .uv_flag(inputs[2]),
        .ov_flag(inputs[1]),
        .fired(inputs[0]),
        .test_en(outputs[5]),
        .check(outputs[4]),
        .clear(outputs[3]),
        .fire(outputs[2]),
        .done(outputs[1]),
        .pass(outputs[0])
    );

endmodule
