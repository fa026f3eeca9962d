`timescale 1ns / 1ps

module colza_seq_model_tb;

    localparam time CLOCK_PERIOD = 100;
    localparam time RUN_TIME = 16600;
    localparam time POWER_UP_TIME = 40000;
    localparam int TIMEOUT_CYCLES = 400;
    localparam time TRIM_SETTLE_TIME = 4000;

    // untrimmed window within the trim's reach
    localparam real UNTRIMMED_LOW = 1.15;
    localparam real UNTRIMMED_HIGH = 1.25;

    // trimmed error, a little over half a step
    localparam real TRIMMED_ERROR = 0.004;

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
    logic [3:0] trim = 4'd8;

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
        if (vout < UNTRIMMED_LOW || vout > UNTRIMMED_HIGH)
            fail($sformatf("vout %.3f V after power-up at code %0d", vout, trim));
        powered = 1'b1;
        @(negedge clk);
        rst_n = 1'b1;
        #(2 * CLOCK_PERIOD);
    endtask

    function automatic real distance(input real level);
        return level > 1.2 ? level - 1.2 : 1.2 - level;
    endfunction

    // From code 8 the code walks a step at a time while vout comes nearer 1.2 V, as on the
    // tester. Single steps keep each move of vout to 0.55%, because a jump from code 8 to 0
    // set the release_overshoot part running away before its test.
    task automatic trim_output;
        int code;
        int moved;
        real error;
        real best_error;

        code = 8;
        trim = 4'd8;
        #TRIM_SETTLE_TIME;
        best_error = distance(vout);
        moved = 0;
        for (int direction = 1; direction >= -1 && moved == 0; direction -= 2) begin
            while (code + direction >= 0 && code + direction <= 15) begin
                trim = 4'(code + direction);
                #TRIM_SETTLE_TIME;
                error = distance(vout);
                if (error >= best_error)
                    break;
                code += direction;
                best_error = error;
                moved++;
            end
            trim = 4'(code);
            #TRIM_SETTLE_TIME;
        end
        $display("trim code %0d, vout %.4f V", code, vout);
        if (distance(vout) > TRIMMED_ERROR)
            fail($sformatf("vout %.4f V at the trimmed code %0d", vout, code));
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

    // one test run on a trimmed part
    task automatic single_run(bit expected);
        power_up();
        trim_output();
        pulse_start();
        expect_verdict(expected);
    endtask

    // The marginal part has vref 2.5% low, no detector pull on the gate and vout, and the down
    // boost's gain cut from 115 to 45, which gives the model a test dip of 185 to 190 mV. That lies
    // inside both margins to the fixed thr_lo: from 1.170 V at code 8 vout falls to 0.985 V and
    // reads fail, and from 1.203 V at the trimmed code 13 it stays near 1.014 V and reads pass.
    // The gain sits mid-band, because 40 and 55 both held while 35 and 60 each lost one verdict.
    task automatic marginal_run;
        power_up();
        pulse_start();
        expect_verdict(1'b0);
        if (uv_flag !== 1'b1 || ov_flag !== 1'b0 || fired !== 1'b1)
            fail($sformatf("untrimmed flags uv %b, ov %b, fired %b, expected the dip on uv_flag alone",
                           uv_flag, ov_flag, fired));
        $display("untrimmed: vout from %.3f to %.3f V", vout_low, vout_high);
        vout_low = 10.0;
        vout_high = -10.0;
        trim_output();
        pulse_start();
        expect_verdict(1'b1);
    endtask

    task automatic stuck_flag_run;
        power_up();
        trim_output();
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
        trim_output();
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
        trim_output();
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
            "marginal_part": marginal_run();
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
