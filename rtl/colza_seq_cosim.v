`timescale 1ns / 1ps

module colza_seq_cosim (
    input  wire [5:0] inputs,
    output wire [9:0] outputs
);

    // d_cosim hands the first node of each vector to the highest bit
    colza_seq sequencer (
        .clk(inputs[5]),
        .rst_n(inputs[4]),
        .start(inputs[3]),
        .uv_flag(inputs[2]),
        .ov_flag(inputs[1]),
        .fired(inputs[0]),
        .test_en(outputs[9]),
        .check(outputs[8]),
        .clear(outputs[7]),
        .fire({outputs[2], outputs[3], outputs[4], outputs[5], outputs[6]}),
        .done(outputs[1]),
        .pass(outputs[0])
    );

endmodule
