`timescale 1ns / 1ps

module colza_seq_model_tb;

    localparam time CLOCK_PERIOD = 100;
    localparam time RUN_TIME = 16600;
    localparam time POWER_UP_TIME = 40000;
    localparam int TIMEOUT_CYCLES = 400;

    // domain load beside the test sink
    localparam real DOMAIN_LOAD = 1.0e-3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic en = 1'b0;

    real vin = 1.8;
    real iload = DOMAIN_LOAD;
    real vout;
    real gate;

    logic uv_flag;
    logic ov_flag;
    logic fired;
    logic test_en;
    logic check;
    logic clear;
    logic [4:0] fire;
    logic done;
    logic pass;

    string case_name;
    int failed = 0;

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    colza_seq sequencer (.*);

    colza_ldo regulator (.*);

    // output range once powered up
    real vout_low = 10.0;
    real vout_high = -10.0;
    bit powered = 1'b0;

    always @(negedge clk)
        if (powered) begin
            if (vout < vout_low)
                vout_low = vout;
            if (vout > vout_high)
                vout_high = vout;
        end

    // output hazards
    int hazard_count = 0;

    always @(negedge clk) begin
        if (check && |fire)
            hazard_count++;
        if ((check || clear || |fire) && !test_en)
            hazard_count++;
        if (pass && !done)
            hazard_count++;
    end

    task automatic fail(string reason);
        failed++;
        $display("FAIL   %s: %s", case_name, reason);
    endtask

    task automatic power_up;
        en = 1'b1;
        #POWER_UP_TIME;
        if (vout < 1.17 || vout > 1.23)
            fail($sformatf("vout %.3f V after power-up", vout));
        powered = 1'b1;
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

    task automatic expect_verdict(bit expected);
        bit finished;

        wait_done(finished);
        if (!finished)
            fail("done never rose");
        else if (pass !== expected)
            fail($sformatf("pass = %b, expected %0d", pass, expected));
        else if (test_en || check || clear || |fire)
            fail("test outputs still high after done");
    endtask

    // one test run on a part
    task automatic single_run(bit expected);
        power_up();
        pulse_start();
        expect_verdict(expected);
    endtask

    task automatic stuck_flag_run;
        power_up();
        pulse_start();
        @(negedge check);
        #(2 * CLOCK_PERIOD);
        case (case_name)
            "uv_flag_stuck_high": force uv_flag = 1'b1;
            "ov_flag_stuck_high": force ov_flag = 1'b1;
            default: force fired = 1'b1;
        endcase
        expect_verdict(1'b0);
    endtask

    task automatic reset_mid_run;
        power_up();
        pulse_start();
        @(posedge fire[4]);
        #2030;
        rst_n = 1'b0;
        #1;
        if (test_en || check || clear || |fire || done || pass)
            fail("outputs not 0 at once in reset");
        #3000;
        if (vout < 1.17 || vout > 1.23)
            fail($sformatf("vout %.3f V after the sink was dropped by reset", vout));
        @(negedge clk);
        rst_n = 1'b1;
        #(2 * CLOCK_PERIOD);
        pulse_start();
        expect_verdict(1'b1);
    endtask

    task automatic second_start;
        bit finished;
        time started;

        power_up();
        pulse_start();
        started = $time;
        #3000;
        pulse_start();
        wait_done(finished);
        if (!finished || pass !== 1'b1)
            fail("first run did not pass");
        else if ($time - started > RUN_TIME + 10 * CLOCK_PERIOD)
            fail("a start while busy restarted the run");

        pulse_start();
        #(4 * CLOCK_PERIOD);
        if (!test_en)
            fail("the second start after done was not taken");
        else if (done || pass)
            fail("done or pass held into the new run");
        expect_verdict(1'b1);
    endtask

    initial begin
        if (!$value$plusargs("case=%s", case_name)) begin
            $display("FAIL   no +case given");
            $fatal(1);
        end

        case (case_name)
            "good_part": single_run(1'b1);
            "slow_part": single_run(1'b0);
            "release_overshoot": single_run(1'b0);
            "dead_comparator": begin
                force uv_flag = 1'b0;
                single_run(1'b0);
            end
            "dead_sink": single_run(1'b0);
            "uv_flag_stuck_high", "ov_flag_stuck_high", "fired_stuck_high": stuck_flag_run();
            "reset_mid_run": reset_mid_run();
            "second_start": second_start();
            default: begin
                $display("FAIL   unknown case %s", case_name);
                $fatal(1);
            end
        endcase

        if (hazard_count != 0)
            fail($sformatf("%0d output hazards", hazard_count));
        $display("vout from %.3f to %.3f V", vout_low, vout_high);
        if (failed == 0)
            $display("ok     %s", case_name);
        $display("case_failures = %0d", failed);
        $finish;
    end

endmodule
