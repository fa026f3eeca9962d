`timescale 1ns / 1ps

module step_tb;

    localparam real SAMPLE_NS = 2.0;

    real vin = 1.8;
    real iload;
    real stop_us = 16.0;
    logic en = 1'b1;
    logic test_en = 1'b0;
    logic check = 1'b0;
    logic clear = 1'b0;
    logic [4:0] fire = 5'b0;
    logic [3:0] trim = 4'd8;
    real vout;
    real gate;
    logic uv_flag;
    logic ov_flag;
    logic fired;

    colza_ldo dut (.*);

    // load step, edges at 2 and 8.5 us
    function automatic real load_at(input real t_us);
        if (t_us < 2.0)
            return 0.1e-3;
        if (t_us < 2.5)
            return 0.1e-3 + (20.0e-3 - 0.1e-3) * (t_us - 2.0) / 0.5;
        if (t_us < 8.5)
            return 20.0e-3;
        if (t_us < 9.0)
            return 20.0e-3 - (20.0e-3 - 0.1e-3) * (t_us - 8.5) / 0.5;
        return 0.1e-3;
    endfunction

    // the load moves between the model's time steps, so both simulators see the same order
    initial begin
        #0.025;
        forever begin
            iload = load_at($realtime * 1.0e-3);
            #0.05;
        end
    end

    initial begin
        string path;
        int handle;
        int code;

        iload = load_at(0.0);
        if ($value$plusargs("trim=%d", code))
            trim = code[3:0];
        if (!$value$plusargs("vin=%f", vin))
            vin = 1.8;
        void'($value$plusargs("stop_us=%f", stop_us));
        if (!$value$plusargs("wave=%s", path))
            path = "step_wave.txt";
        handle = $fopen(path, "w");
        if (handle == 0)
            $fatal(1, "step_tb: cannot write %s", path);
        $fdisplay(handle, "time v(vout) v(gate)");
        #0.025;
        #(SAMPLE_NS);
        while ($realtime < stop_us * 1.0e3 + 0.001) begin
            $fdisplay(handle, "%.6e %.9f %.9f", $realtime * 1.0e-9, vout, gate);
            #(SAMPLE_NS);
        end
        $fclose(handle);
        $finish;
    end

endmodule
