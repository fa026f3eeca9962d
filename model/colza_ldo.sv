`timescale 1ns / 1ps

module colza_ldo #(
    parameter real STEP_NS = 0.1
) (
    input  real        vin,      // supply, V
    input  logic       en,
    input  real        iload,    // load current drawn from vout, A
    input  logic       test_en,
    input  logic       check,
    input  logic       clear,
    input  logic [4:0] fire,
    input  logic [3:0] trim,     // output trim code, 8 nominal
    output real        vout,
    output real        gate,
    output logic       uv_flag,
    output logic       ov_flag,
    output logic       fired
);

    // pass table grid, shared with the fitting code
    localparam int VSG_POINTS = 201;
    localparam int VSD_POINTS = 41;
    localparam real VSG_STEP = 0.01;
    localparam real VSD_STEP = 0.05;
    localparam int SEGMENTS = 5;
    localparam int TRIM_CODES = 16;

    // The defaults are round design values near the typical corner (tt, 1.8 V, 27 C).
    // A parameter file from the model bench replaces them with the values fitted at its corner.
    real step_ns = STEP_NS;

    real c_gate = 2.7e-12;
    real c_miller = 10.4e-12;
    real c_out = 203.0e-12;
    real r_divider = 48.6e3;
    real vref = 0.6;

    real ea_tail = 2.3e-6;
    real ea_gm = 26.0e-6;
    real ea_rout = 40.0e6;
    real ea_rest_gate = 1.0;
    real ea_down_gain = 115.0;
    real ea_down_limit = 55.0e-6;
    real ea_up_gain = 260.0;
    real ea_up_limit = 100.0e-6;
    real ea_up_replica = 17.0;
    real ea_soft_start = 9.0e-6;
    real ea_gate_off = 5.0e3;

    real fda_dip_coupling = 0.9;
    real fda_dip_tau = 3.5e-6;
    real fda_dip_rest = 2.0e-6;
    real fda_dip_offset = 2.4e-6;
    real fda_dip_slope = 0.1;
    real fda_dip_pole = 4.0e-9;
    real fda_dip_charge = 25.0e-15;
    real fda_dip_gate_gain = 39.0;
    real fda_dip_inject_gain = 54.0;
    real fda_dip_inject_pole = 2.3e-9;

    real fda_rise_coupling = 0.9;
    real fda_rise_tau = 3.5e-6;
    real fda_rise_rest = 2.0e-6;
    real fda_rise_offset = 2.4e-6;
    real fda_rise_slope = 0.1;
    real fda_rise_pole = 6.6e-9;
    real fda_rise_charge = 34.0e-15;
    real fda_rise_gate_gain = 31.0;
    real fda_rise_replica = 27.0;
    real fda_rise_sink_gain = 7.2;
    real fda_rise_sink_pole = 2.0e-9;

    real test_segment_current = 4.5e-3;
    real test_segment_rise = 300.0e-9;
    real test_segment_fall = 300.0e-9;
    real test_thr_lo = 1.0;
    real test_thr_hi = 1.4;
    real test_comparator_delay = 50.0e-9;
    real test_fired_fraction = 0.72;
    real test_ready = 1.0e-6;

    real pass_id [VSG_POINTS][VSD_POINTS];
    real divider_ratio [TRIM_CODES];

    // pass device
    function automatic real default_pass_current(input real vsg, input real vsd);
        real overdrive;
        real saturation;
        overdrive = 0.088 * $ln(1.0 + $exp((vsg - 0.62) / 0.088));
        saturation = 0.3 * overdrive + 0.04;
        return 0.44e-3 * (overdrive / 0.088) ** 2 * (1.0 - $exp(-vsd / saturation)) * (1.0 + 0.05 * vsd);
    endfunction

    task automatic pass_current(input real vsg, input real vsd,
                                output real id, output real d_vsg, output real d_vsd);
        real u;
        real w;
        real fu;
        real fw;
        int i;
        int j;
        if (vsg <= 0.0 || vsd <= 0.0) begin
            id = 0.0;
            d_vsg = 0.0;
            d_vsd = 0.0;
            return;
        end
        u = vsg / VSG_STEP;
        w = vsd / VSD_STEP;
        if (u > VSG_POINTS - 1.0)
            u = VSG_POINTS - 1.0;
        if (w > VSD_POINTS - 1.0)
            w = VSD_POINTS - 1.0;
        i = $rtoi(u);
        j = $rtoi(w);
        if (i > VSG_POINTS - 2)
            i = VSG_POINTS - 2;
        if (j > VSD_POINTS - 2)
            j = VSD_POINTS - 2;
        fu = u - i;
        fw = w - j;
        id = (1.0 - fu) * (1.0 - fw) * pass_id[i][j] + fu * (1.0 - fw) * pass_id[i + 1][j]
           + (1.0 - fu) * fw * pass_id[i][j + 1] + fu * fw * pass_id[i + 1][j + 1];
        d_vsg = ((1.0 - fw) * (pass_id[i + 1][j] - pass_id[i][j])
               + fw * (pass_id[i + 1][j + 1] - pass_id[i][j + 1])) / VSG_STEP;
        d_vsd = ((1.0 - fu) * (pass_id[i][j + 1] - pass_id[i][j])
               + fu * (pass_id[i + 1][j + 1] - pass_id[i + 1][j])) / VSD_STEP;
    endtask

    // parameter file
    function automatic bit set_value(input string name, input real value);
        for (int code = 0; code < TRIM_CODES; code++)
            if (name == $sformatf("divider_ratio_%0d", code)) begin
                divider_ratio[code] = value;
                return 1'b1;
            end
        if (name == "step_ns") step_ns = value;
        else if (name == "c_gate") c_gate = value;
        else if (name == "c_miller") c_miller = value;
        else if (name == "c_out") c_out = value;
        else if (name == "r_divider") r_divider = value;
        else if (name == "vref") vref = value;
        else if (name == "ea_tail") ea_tail = value;
        else if (name == "ea_gm") ea_gm = value;
        else if (name == "ea_rout") ea_rout = value;
        else if (name == "ea_rest_gate") ea_rest_gate = value;
        else if (name == "ea_down_gain") ea_down_gain = value;
        else if (name == "ea_down_limit") ea_down_limit = value;
        else if (name == "ea_up_gain") ea_up_gain = value;
        else if (name == "ea_up_limit") ea_up_limit = value;
        else if (name == "ea_up_replica") ea_up_replica = value;
        else if (name == "ea_soft_start") ea_soft_start = value;
        else if (name == "ea_gate_off") ea_gate_off = value;
        else if (name == "fda_dip_coupling") fda_dip_coupling = value;
        else if (name == "fda_dip_tau") fda_dip_tau = value;
        else if (name == "fda_dip_rest") fda_dip_rest = value;
        else if (name == "fda_dip_offset") fda_dip_offset = value;
        else if (name == "fda_dip_slope") fda_dip_slope = value;
        else if (name == "fda_dip_pole") fda_dip_pole = value;
        else if (name == "fda_dip_charge") fda_dip_charge = value;
        else if (name == "fda_dip_gate_gain") fda_dip_gate_gain = value;
        else if (name == "fda_dip_inject_gain") fda_dip_inject_gain = value;
        else if (name == "fda_dip_inject_pole") fda_dip_inject_pole = value;
        else if (name == "fda_rise_coupling") fda_rise_coupling = value;
        else if (name == "fda_rise_tau") fda_rise_tau = value;
        else if (name == "fda_rise_rest") fda_rise_rest = value;
        else if (name == "fda_rise_offset") fda_rise_offset = value;
        else if (name == "fda_rise_slope") fda_rise_slope = value;
        else if (name == "fda_rise_pole") fda_rise_pole = value;
        else if (name == "fda_rise_charge") fda_rise_charge = value;
        else if (name == "fda_rise_gate_gain") fda_rise_gate_gain = value;
        else if (name == "fda_rise_replica") fda_rise_replica = value;
        else if (name == "fda_rise_sink_gain") fda_rise_sink_gain = value;
        else if (name == "fda_rise_sink_pole") fda_rise_sink_pole = value;
        else if (name == "test_segment_current") test_segment_current = value;
        else if (name == "test_segment_rise") test_segment_rise = value;
        else if (name == "test_segment_fall") test_segment_fall = value;
        else if (name == "test_thr_lo") test_thr_lo = value;
        else if (name == "test_thr_hi") test_thr_hi = value;
        else if (name == "test_comparator_delay") test_comparator_delay = value;
        else if (name == "test_fired_fraction") test_fired_fraction = value;
        else if (name == "test_ready") test_ready = value;
        else return 1'b0;
        return 1'b1;
    endfunction

    // first two words of a line and the number of words
    task automatic split_words(input string line, output int count, output string first, output string second);
        int start;
        bit in_word;
        byte character;
        count = 0;
        in_word = 1'b0;
        start = 0;
        first = "";
        second = "";
        for (int k = 0; k <= line.len(); k++) begin
            character = k < line.len() ? line[k] : 8'd32;
            if (character > 8'd32) begin
                if (!in_word)
                    start = k;
                in_word = 1'b1;
            end else if (in_word) begin
                if (count == 0)
                    first = line.substr(start, k - 1);
                else if (count == 1)
                    second = line.substr(start, k - 1);
                count++;
                in_word = 1'b0;
            end
        end
    endtask

    function automatic bit is_number(input string text);
        byte character;
        for (int k = 0; k < text.len(); k++) begin
            character = text[k];
            if (!((character >= "0" && character <= "9") || character == "+" || character == "-"
                  || character == "." || character == "e" || character == "E"))
                return 1'b0;
        end
        return text.len() > 0;
    endfunction

    function automatic bit is_digits(input string text);
        for (int k = 0; k < text.len(); k++)
            if (text[k] < "0" || text[k] > "9")
                return 1'b0;
        return text.len() > 0 && text.len() < 6;
    endfunction

    // pass_id_ROW_COLUMN names a table entry
    task automatic table_index(input string name, output bit found, output int row, output int column);
        string rest;
        string first;
        string second;
        found = 1'b0;
        row = 0;
        column = 0;
        if (name.len() < 11 || name.substr(0, 7) != "pass_id_")
            return;
        rest = name.substr(8, name.len() - 1);
        for (int k = 1; k < rest.len() - 1; k++) begin
            first = rest.substr(0, k - 1);
            second = rest.substr(k + 1, rest.len() - 1);
            if (rest[k] == "_" && is_digits(first) && is_digits(second)) begin
                row = first.atoi();
                column = second.atoi();
                found = 1'b1;
            end
        end
    endtask

    task automatic load_parameters(input string path);
        int handle;
        int count;
        int row;
        int column;
        int table_entries;
        int ratio_entries;
        int line_number;
        bit in_table;
        string line;
        string name;
        string text;
        real value;

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "colza_ldo: cannot open parameter file %s", path);
        table_entries = 0;
        ratio_entries = 0;
        line_number = 0;
        while ($fgets(line, handle) != 0) begin
            line_number++;
            split_words(line, count, name, text);
            if (count == 0)
                continue;
            if (count != 2)
                $fatal(1, "colza_ldo: %s line %0d is not 'name value': %s", path, line_number, line);
            if (!is_number(text))
                $fatal(1, "colza_ldo: %s line %0d: %s is not a number", path, line_number, text);
            value = text.atoreal();
            table_index(name, in_table, row, column);
            if (in_table) begin
                if (row >= VSG_POINTS || column >= VSD_POINTS)
                    $fatal(1, "colza_ldo: %s line %0d: %s lies outside the pass table", path, line_number, name);
                pass_id[row][column] = value;
                table_entries++;
            end else if (!set_value(name, value)) begin
                $fatal(1, "colza_ldo: %s line %0d: unknown parameter %s", path, line_number, name);
            end else if (name.len() > 14 && name.substr(0, 13) == "divider_ratio_") begin
                ratio_entries++;
            end
        end
        $fclose(handle);
        if (table_entries != 0 && table_entries != VSG_POINTS * VSD_POINTS)
            $fatal(1, "colza_ldo: %s holds %0d of the %0d pass table entries", path, table_entries,
                   VSG_POINTS * VSD_POINTS);
        if (ratio_entries != 0 && ratio_entries != TRIM_CODES)
            $fatal(1, "colza_ldo: %s holds %0d of the %0d divider ratios", path, ratio_entries, TRIM_CODES);
        for (int code = 0; code < TRIM_CODES; code++)
            if (divider_ratio[code] <= 0.0 || divider_ratio[code] >= 1.0)
                $fatal(1, "colza_ldo: divider_ratio_%0d is %g, outside 0 to 1", code, divider_ratio[code]);
        if (step_ns <= 0.0)
            $fatal(1, "colza_ldo: step_ns must be positive");
    endtask

    // state
    real soft_level;
    real enable_time;
    bit started;
    bit armed;

    real dip_sense;
    real dip_stored;
    real dip_mirror;
    real dip_inject;
    real rise_sense;
    real rise_stored;
    real rise_mirror;
    real rise_sink;
    real vout_last;

    real segment [SEGMENTS];
    real test_enable_time;
    bit uv_raw;
    bit ov_raw;
    bit fired_raw;
    bit uv_set;
    bit ov_set;
    bit fired_set;
    real uv_change;
    real ov_change;
    real fired_change;

    // operating point on a load, used when the part is enabled at time zero
    task automatic settle(input real load);
        real low;
        real high;
        real middle;
        real id;
        real d_vsg;
        real d_vsd;
        vout = vref / divider_ratio[trim];
        low = 0.0;
        high = 2.0;
        repeat (60) begin
            middle = 0.5 * (low + high);
            pass_current(middle, vin - vout, id, d_vsg, d_vsd);
            if (id < load + vout / r_divider)
                low = middle;
            else
                high = middle;
        end
        gate = vin - 0.5 * (low + high);
    endtask

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    task automatic comparator(input bit raw, inout bit last_raw, inout bit held, inout real changed,
                              input real now);
        if (raw != last_raw) begin
            last_raw = raw;
            changed = now;
        end
        if (now - changed >= test_comparator_delay)
            held = last_raw;
    endtask

    task automatic update;
        real now;
        real dt;
        real vref_internal;
        real fb;
        real side_a;
        real side_b;
        real half;
        real id;
        real d_vsg;
        real d_vsd;
        real ea_current;
        real ea_conductance;
        real boost_down;
        real boost_up;
        real detector;
        real target;
        real gate_down;
        real gate_up;
        real sink_total;
        real full_sink;
        real gate_current;
        real vout_current;
        real a11;
        real a12;
        real a21;
        real a22;
        real det;
        real dgate;
        real dvout;
        bit test_on;
        bit ready;

        now = $realtime * 1.0e-9;
        dt = step_ns * 1.0e-9;
        if (en === 1'b1 && $isunknown(trim))
            $fatal(1, "colza_ldo: trim code %b is not a code", trim);

        // enable and soft-start
        if (!started) begin
            started = 1'b1;
            if (en === 1'b1) begin
                enable_time = -1.0;
                settle(iload);
            end else begin
                enable_time = 1.0e9;
                vout = 0.0;
                gate = vin;
            end
            vout_last = vout;
        end
        if (en !== 1'b1)
            enable_time = 1.0e9;
        else if (enable_time > now)
            enable_time = now;
        soft_level = clip(vref * (now - enable_time) / ea_soft_start, 0.0, 4.0 * vref);
        vref_internal = soft_level < vref ? soft_level : vref;
        armed = en === 1'b1 && soft_level >= 2.0 * vref;

        pass_current(vin - gate, vin - vout, id, d_vsg, d_vsd);

        // error amplifier
        fb = divider_ratio[trim] * vout;
        half = 0.5 * ea_tail * (1.0 + $tanh((fb - vref_internal) * ea_gm / ea_tail));
        side_a = half;
        side_b = ea_tail - half;
        boost_down = ea_down_gain * (0.25 * side_b - side_a);
        boost_down = clip(boost_down, 0.0, ea_down_limit);
        boost_up = ea_up_gain * (0.25 * side_a - side_b);
        boost_up = clip(boost_up, 0.0, ea_up_limit);
        if (boost_up > id / ea_up_replica)
            boost_up = id / ea_up_replica;
        if (en === 1'b1) begin
            ea_current = side_a - side_b + boost_up - boost_down - (gate - ea_rest_gate) / ea_rout;
            ea_conductance = 1.0 / ea_rout;
        end else begin
            ea_current = (vin - gate) / ea_gate_off;
            ea_conductance = 1.0 / ea_gate_off;
        end

        // fast detector amplifier
        dip_sense = dip_sense * $exp(-dt / fda_dip_tau) + fda_dip_coupling * (vout - vout_last);
        rise_sense = rise_sense * $exp(-dt / fda_rise_tau) + fda_rise_coupling * (vout - vout_last);
        vout_last = vout;

        // the mirror input node charges to its threshold before the mirror conducts
        detector = armed ? fda_dip_rest * $exp(clip(-dip_sense / fda_dip_slope, -40.0, 40.0)) : 0.0;
        dip_stored = clip(dip_stored + (detector - fda_dip_offset) * dt, 0.0, fda_dip_charge);
        target = dip_stored >= fda_dip_charge && detector > fda_dip_offset ? detector - fda_dip_offset : 0.0;
        dip_mirror = target + (dip_mirror - target) * $exp(-dt / fda_dip_pole);
        target = fda_dip_inject_gain * dip_mirror;
        dip_inject = target + (dip_inject - target) * $exp(-dt / fda_dip_inject_pole);
        gate_down = fda_dip_gate_gain * dip_mirror;

        detector = armed ? fda_rise_rest * $exp(clip(rise_sense / fda_rise_slope, -40.0, 40.0)) : 0.0;
        rise_stored = clip(rise_stored + (detector - fda_rise_offset) * dt, 0.0, fda_rise_charge);
        target = rise_stored >= fda_rise_charge && detector > fda_rise_offset ? detector - fda_rise_offset : 0.0;
        rise_mirror = target + (rise_mirror - target) * $exp(-dt / fda_rise_pole);
        target = fda_rise_sink_gain * rise_mirror;
        rise_sink = target + (rise_sink - target) * $exp(-dt / fda_rise_sink_pole);
        gate_up = fda_rise_gate_gain * rise_mirror;
        if (gate_up > id / fda_rise_replica)
            gate_up = id / fda_rise_replica;

        // test cell sink
        test_on = test_en === 1'b1;
        sink_total = 0.0;
        for (int k = 0; k < SEGMENTS; k++) begin
            if (test_on && fire[k] === 1'b1)
                segment[k] = clip(segment[k] + test_segment_current * dt / test_segment_rise, 0.0, test_segment_current);
            else
                segment[k] = clip(segment[k] - test_segment_current * dt / test_segment_fall, 0.0, test_segment_current);
            sink_total += segment[k];
        end
        sink_total *= clip(vout / 0.1, 0.0, 1.0);

        // gate and vout, backward Euler on the pass device and divider
        gate_current = ea_current + gate_up - gate_down;
        // the loads fade below 0.1 V, because a real load cannot pull vout under ground
        vout_current = id - iload * clip(vout / 0.1, 0.0, 1.0) - vout / r_divider + dip_inject - rise_sink - sink_total;
        a11 = c_gate + c_miller + dt * ea_conductance;
        a12 = -c_miller;
        a21 = -c_miller + dt * d_vsg;
        a22 = c_out + c_miller + dt * (d_vsd + 1.0 / r_divider);
        det = a11 * a22 - a12 * a21;
        dgate = dt * (gate_current * a22 - a12 * vout_current) / det;
        dvout = dt * (a11 * vout_current - a21 * gate_current) / det;
        gate = clip(gate + dgate, 0.0, vin);
        vout = clip(vout + dvout, 0.0, vin);

        // window comparators and fired sensing
        if (!test_on)
            test_enable_time = 1.0e9;
        else if (test_enable_time > now)
            test_enable_time = now;
        ready = test_on && now - test_enable_time >= test_ready;
        full_sink = SEGMENTS * test_segment_current;
        comparator(ready && (check === 1'b1 ? vout > test_thr_lo : vout < test_thr_lo), uv_raw, uv_set, uv_change, now);
        comparator(ready && (check === 1'b1 ? vout < test_thr_hi : vout > test_thr_hi), ov_raw, ov_set, ov_change, now);
        comparator(ready && sink_total > test_fired_fraction * full_sink, fired_raw, fired_set, fired_change, now);

        // flag latches, set dominant as in the circuit
        if (uv_set)
            uv_flag = 1'b1;
        else if (clear === 1'b1)
            uv_flag = 1'b0;
        if (ov_set)
            ov_flag = 1'b1;
        else if (clear === 1'b1)
            ov_flag = 1'b0;
        if (fired_set)
            fired = 1'b1;
        else if (clear === 1'b1)
            fired = 1'b0;
    endtask

    initial begin
        string path;

        for (int i = 0; i < VSG_POINTS; i++)
            for (int j = 0; j < VSD_POINTS; j++)
                pass_id[i][j] = default_pass_current(i * VSG_STEP, j * VSD_STEP);
        // code 8 is the string's middle, and a segment is 0.55% of a half
        for (int code = 0; code < TRIM_CODES; code++)
            divider_ratio[code] = 0.5 * (1.0 + 0.0055 * (8 - code));
        if ($value$plusargs("colza_params=%s", path))
            load_parameters(path);

        started = 1'b0;
        dip_sense = 0.0;
        dip_stored = 0.0;
        dip_mirror = 0.0;
        dip_inject = 0.0;
        rise_sense = 0.0;
        rise_stored = 0.0;
        rise_mirror = 0.0;
        rise_sink = 0.0;
        for (int k = 0; k < SEGMENTS; k++)
            segment[k] = 0.0;
        test_enable_time = 1.0e9;
        uv_raw = 1'b0;
        ov_raw = 1'b0;
        fired_raw = 1'b0;
        uv_set = 1'b0;
        ov_set = 1'b0;
        fired_set = 1'b0;
        uv_change = 0.0;
        ov_change = 0.0;
        fired_change = 0.0;
        uv_flag = 1'b0;
        ov_flag = 1'b0;
        fired = 1'b0;
        vout = 0.0;
        gate = 0.0;

        forever begin
            #(step_ns);
            update();
        end
    end

endmodule
