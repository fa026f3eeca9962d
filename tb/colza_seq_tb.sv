`timescale 1ns / 1ps

module colza_seq_tb;

    localparam time CLOCK_PERIOD = 100;
    localparam time RUN_TIME = 16600;
    localparam int TIMEOUT_CYCLES = 400;

    logic clk = 1'b0;
    logic clock_running = 1'b1;
    logic rst_n = 1'b0;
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

    int passed = 0;
    int failed = 0;

    initial
        while (clock_running)
            #(CLOCK_PERIOD / 2) clk = ~clk;

    colza_seq sequencer (.*);

    colza_test_stub test_cell (.*);

    // pulse log
    int test_en_count;
    int clear_count;
    int check_count;
    int fire_count;
    int hazard_count;
    time test_en_rise;
    time first_clear_rise;
    time clear_rise;
    time clear_width;
    time check_rise;
    time check_fall;
    time check_width;
    time second_clear_rise;
    time fire_rise;
    time fire_fall;
    time fire_width;
    time done_rise;
    time segment_rise [5];
    time segment_fall [5];

    always @(posedge test_en) begin
        test_en_count++;
        test_en_rise = $time;
    end

    always @(posedge clear) begin
        clear_count++;
        clear_rise = $time;
        if (clear_count == 1)
            first_clear_rise = $time;
        if (clear_count == 2)
            second_clear_rise = $time;
    end

    always @(negedge clear)
        clear_width = $time - clear_rise;

    always @(posedge check) begin
        check_count++;
        check_rise = $time;
    end

    always @(negedge check) begin
        check_fall = $time;
        check_width = $time - check_rise;
    end

    always @(posedge fire[0]) begin
        fire_count++;
        fire_rise = $time;
    end

    always @(negedge fire[0]) begin
        fire_fall = $time;
        fire_width = $time - fire_rise;
    end

    for (genvar k = 0; k < 5; k++) begin : segment_log
        always @(posedge fire[k])
            segment_rise[k] = $time;
        always @(negedge fire[k])
            segment_fall[k] = $time;
    end

    always @(posedge done)
        done_rise = $time;

    // output hazards
    always @(negedge clk) begin
        if (check && |fire)
            hazard_count++;
        if ((check || clear || |fire) && !test_en)
            hazard_count++;
        if (done && test_en)
            hazard_count++;
    end

    task automatic clear_log;
        test_en_count = 0;
        clear_count = 0;
        check_count = 0;
        fire_count = 0;
        hazard_count = 0;
    endtask

    task automatic power_up(bit flags_set);
        rst_n = 1'b0;
        start = 1'b0;
        uv_dead = 1'b0;
        ov_dead = 1'b0;
        sink_dead = 1'b0;
        fired_stuck = 1'b0;
        uv_in_fire = 1'b0;

        if (flags_set) begin
            preset = 1'b1;
            #100;
            preset = 1'b0;
        end

        #300;
        clear_log();
        @(negedge clk);
        rst_n = 1'b1;
        #(2 * CLOCK_PERIOD);
    endtask

    task automatic pulse_start;
        @(negedge clk);
        start = 1'b1;
        #(5 * CLOCK_PERIOD);
        start = 1'b0;
    endtask

    task automatic wait_done(output bit finished);
        for (int i = 0; i < TIMEOUT_CYCLES && !done; i++)
            @(posedge clk);
        #1;
        finished = done;
    endtask

    task automatic record(string name, bit ok, string reason);
        if (ok) begin
            passed++;
            $display("ok     %s", name);
        end else begin
            failed++;
            $display("FAIL   %s: %s", name, reason);
        end
    endtask

    task automatic run_for_verdict(string name, bit expected);
        bit finished;

        pulse_start();
        wait_done(finished);

        if (!finished)
            record(name, 1'b0, "done never rose");
        else if (pass !== expected)
            record(name, 1'b0, $sformatf("pass = %0d, expected %0d", pass, expected));
        else if (test_en || check || clear || |fire)
            record(name, 1'b0, "test outputs still high after done");
        else if (hazard_count != 0)
            record(name, 1'b0, $sformatf("%0d output hazards", hazard_count));
        else
            record(name, 1'b1, "");
    endtask

    function automatic string segment_steps;
        for (int k = 1; k < 5; k++)
            if (segment_rise[k] - segment_rise[0] != k * CLOCK_PERIOD || segment_fall[k] - segment_fall[0] != k * CLOCK_PERIOD)
                return $sformatf("fire[%0d] rose %0d ns and fell %0d ns after fire[0]", k,
                                 segment_rise[k] - segment_rise[0], segment_fall[k] - segment_fall[0]);
        return "";
    endfunction

    task automatic good_part;
        bit finished;
        string reason;

        power_up(1'b0);
        pulse_start();
        wait_done(finished);

        reason = "";
        if (!finished)
            reason = "done never rose";
        else if (pass !== 1'b1)
            reason = "pass = 0";
        else if (test_en_count != 1 || clear_count != 2 || check_count != 1 || fire_count != 1)
            reason = $sformatf("pulse counts test_en %0d clear %0d check %0d fire %0d",
                               test_en_count, clear_count, check_count, fire_count);
        else if (first_clear_rise - test_en_rise != 2000)
            reason = $sformatf("wake time %0d ns", first_clear_rise - test_en_rise);
        else if (clear_width != 200)
            reason = $sformatf("clear width %0d ns", clear_width);
        else if (check_width != 1000)
            reason = $sformatf("check width %0d ns", check_width);
        else if (second_clear_rise <= check_fall)
            reason = "second clear before check dropped";
        else if (fire_width != 6000)
            reason = $sformatf("fire width %0d ns", fire_width);
        else if (segment_steps() != "")
            reason = segment_steps();
        else if (done_rise - fire_fall != 6000)
            reason = $sformatf("hold time %0d ns", done_rise - fire_fall);
        else if (done_rise - test_en_rise != RUN_TIME)
            reason = $sformatf("run time %0d ns", done_rise - test_en_rise);
        else if (test_en || check || clear || |fire)
            reason = "test outputs still high after done";
        else if (hazard_count != 0)
            reason = $sformatf("%0d output hazards", hazard_count);

        record("good_part", reason == "", reason);
    endtask

    task automatic power_up_flags_good;
        power_up(1'b1);
        run_for_verdict("power_up_flags_good", 1'b1);
    endtask

    task automatic power_up_flags_uv_stuck_inactive;
        power_up(1'b1);
        uv_dead = 1'b1;
        run_for_verdict("power_up_flags_uv_stuck_inactive", 1'b0);
    endtask

    task automatic ov_stuck_inactive;
        power_up(1'b0);
        ov_dead = 1'b1;
        run_for_verdict("ov_stuck_inactive", 1'b0);
    endtask

    task automatic dead_sink;
        power_up(1'b0);
        sink_dead = 1'b1;
        run_for_verdict("dead_sink", 1'b0);
    endtask

    task automatic fired_stuck_high;
        power_up(1'b0);
        fired_stuck = 1'b1;
        run_for_verdict("fired_stuck_high", 1'b0);
    endtask

    task automatic uv_during_fire;
        power_up(1'b0);
        uv_in_fire = 1'b1;
        run_for_verdict("uv_during_fire", 1'b0);
    endtask

    task automatic start_while_busy;
        bit finished;
        string reason;

        power_up(1'b0);
        pulse_start();
        #1000;
        pulse_start();
        @(posedge fire[0]);
        pulse_start();
        wait_done(finished);

        reason = "";
        if (!finished)
            reason = "done never rose";
        else if (pass !== 1'b1)
            reason = "pass = 0";
        else if (test_en_count != 1)
            reason = $sformatf("test_en rose %0d times", test_en_count);
        else if (done_rise - test_en_rise != RUN_TIME)
            reason = $sformatf("run time %0d ns", done_rise - test_en_rise);

        if (reason == "") begin
            #(20 * CLOCK_PERIOD);
            if (test_en || !done || !pass)
                reason = "a new run started after done";
        end

        record("start_while_busy", reason == "", reason);
    endtask

    task automatic reset_mid_sequence;
        bit finished;
        string reason;

        power_up(1'b0);
        pulse_start();
        @(posedge fire[0]);
        #2030;
        rst_n = 1'b0;
        #1;

        reason = "";
        if (test_en || check || clear || |fire || done || pass)
            reason = "outputs not 0 at once in reset";

        #300;
        @(negedge clk);
        rst_n = 1'b1;
        clear_log();
        #(2 * CLOCK_PERIOD);

        if (reason == "") begin
            pulse_start();
            wait_done(finished);
            if (!finished)
                reason = "done never rose after reset";
            else if (pass !== 1'b1)
                reason = "pass = 0 after reset";
            else if (test_en_count != 1 || fire_count != 1)
                reason = "restarted run was not a single sequence";
        end

        record("reset_mid_sequence", reason == "", reason);
    endtask

    task automatic new_start_clears_result;
        bit finished;
        string reason;

        power_up(1'b0);
        pulse_start();
        wait_done(finished);

        reason = "";
        if (!finished || pass !== 1'b1)
            reason = "first run did not pass";

        if (reason == "") begin
            pulse_start();
            if (!test_en)
                reason = "second start was not taken";
            else if (done || pass)
                reason = "done or pass held into the new run";
        end

        if (reason == "") begin
            wait_done(finished);
            if (!finished || pass !== 1'b1)
                reason = "second run did not pass";
        end

        record("new_start_clears_result", reason == "", reason);
    endtask

    initial begin
        good_part();
        power_up_flags_good();
        power_up_flags_uv_stuck_inactive();
        ov_stuck_inactive();
        dead_sink();
        fired_stuck_high();
        uv_during_fire();
        start_while_busy();
        reset_mid_sequence();
        new_start_clears_result();

        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);

        // the run ends once the clock stops, because $finish adds a line after the summary under verilator
        clock_running = 1'b0;
    end

endmodule
