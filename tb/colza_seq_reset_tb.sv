`timescale 1ns / 1ps

module colza_seq_reset_tb;

    localparam time CLOCK_PERIOD = 100;
    localparam int TIMEOUT_CYCLES = 400;

    logic clk = 1'b0;
    logic clock_running = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;

    logic preset = 1'b0;
    logic uv_dead = 1'b0;
    logic ov_dead = 1'b0;
    logic sink_dead = 1'b0;
    logic fired_stuck = 1'b0;
    logic uv_in_fire = 1'b0;

    logic uv_flag;
    logic ov_flag;
    logic fired;
    logic test_en;
    logic check;
    logic clear;
    logic [4:0] fire;
    logic done;
    logic pass;

    logic watching = 1'b0;
    int unknown_count = 0;
    int passed = 0;
    int failed = 0;

    wire [9:0] outputs = {test_en, check, clear, fire, done, pass};

    always #(CLOCK_PERIOD / 2)
        if (clock_running)
            clk = ~clk;

    colza_seq sequencer (.*);

    colza_test_stub test_cell (.*);

    // unknown watch, on every output change and clock edge
    always @(outputs or clk) begin
        if (watching && $isunknown(outputs)) begin
            unknown_count++;
            if (unknown_count == 1)
                $display("unknown output %b at %0d ns", outputs, $time);
        end
    end

    task automatic record(string name, bit ok, string reason);
        if (ok) begin
            passed++;
            $display("ok     %s", name);
        end else begin
            failed++;
            $display("FAIL   %s: %s", name, reason);
        end
    endtask

    task automatic expect_all_low(string name);
        if ($isunknown(outputs))
            record(name, 1'b0, $sformatf("unknown outputs %b", outputs));
        else if (outputs != '0)
            record(name, 1'b0, $sformatf("outputs %b", outputs));
        else
            record(name, 1'b1, "");
    endtask

    task automatic pulse_start;
        @(negedge clk);
        start = 1'b1;
        #(5 * CLOCK_PERIOD);
        start = 1'b0;
    endtask

    task automatic run_to_done(string name);
        int unknown_before;

        unknown_before = unknown_count;
        pulse_start();
        for (int i = 0; i < TIMEOUT_CYCLES && done !== 1'b1; i++)
            @(posedge clk);
        #1;

        if (unknown_count != unknown_before)
            record(name, 1'b0, $sformatf("%0d unknown output events", unknown_count - unknown_before));
        else if (done !== 1'b1)
            record(name, 1'b0, "done never rose");
        else if (pass !== 1'b1)
            record(name, 1'b0, $sformatf("pass = %b", pass));
        else
            record(name, 1'b1, "");
    endtask

    initial begin
        // flag latches power up set, clock stopped
        preset = 1'b1;
        #100;
        preset = 1'b0;

        rst_n = 1'b0;
        #1;
        expect_all_low("reset_without_clock");
        watching = 1'b1;

        #200;
        clock_running = 1'b1;
        #(5 * CLOCK_PERIOD);
        expect_all_low("reset_with_clock");

        @(negedge clk);
        rst_n = 1'b1;
        #(20 * CLOCK_PERIOD);
        if (unknown_count != 0)
            record("idle_after_reset", 1'b0, $sformatf("%0d unknown output events", unknown_count));
        else
            expect_all_low("idle_after_reset");

        run_to_done("run_after_reset");

        pulse_start();
        @(posedge check);
        #230;
        rst_n = 1'b0;
        #1;
        expect_all_low("reset_mid_run");

        #(3 * CLOCK_PERIOD);
        @(negedge clk);
        rst_n = 1'b1;
        run_to_done("run_after_mid_run_reset");

        $display("unknown_outputs = %0d", unknown_count);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish(0);
    end

endmodule
