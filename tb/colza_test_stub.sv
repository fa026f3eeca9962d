`timescale 1ns / 1ps

module colza_test_stub (
    input  logic test_en,
    input  logic check,
    input  logic clear,
    input  logic [4:0] fire,
    input  logic preset,
    input  logic uv_dead,
    input  logic ov_dead,
    input  logic sink_dead,
    input  logic fired_stuck,
    input  logic uv_in_fire,
    output logic uv_flag,
    output logic ov_flag,
    output logic fired
);

    logic uv_active;
    logic ov_active;
    logic sink_full;

    // comparators with their input swap
    assign #300 uv_active = test_en && !uv_dead && (check || (uv_in_fire && fire[0]));
    assign #300 ov_active = test_en && !ov_dead && check;

    // sink reaches full load about 1 us after fire[0], 600 ns after its last segment
    assign #600 sink_full = test_en && (&fire) && !sink_dead;

    // flag latches, clear dominant
    always @(clear or uv_active or preset) begin
        if (clear)
            uv_flag <= 1'b0;
        else if (uv_active || preset)
            uv_flag <= 1'b1;
    end

    always @(clear or ov_active or preset) begin
        if (clear)
            ov_flag <= 1'b0;
        else if (ov_active || preset)
            ov_flag <= 1'b1;
    end

    always @(clear or sink_full or fired_stuck or preset) begin
        if (fired_stuck)
            fired <= 1'b1;
        else if (clear)
            fired <= 1'b0;
        else if (sink_full || preset)
            fired <= 1'b1;
    end

endmodule
