`timescale 1ns / 1ps

module colza_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic uv_flag,
    input  logic ov_flag,
    input  logic fired,
    output logic test_en,
    output logic check,
    output logic clear,
    output logic [4:0] fire,
    output logic done,
    output logic pass
);

    // durations in 100 ns clock cycles
    localparam logic [6:0] WAKE_CYCLES = 7'd20;
    localparam logic [6:0] CLEAR_CYCLES = 7'd2;
    localparam logic [6:0] SETTLE_CYCLES = 7'd4;
    localparam logic [6:0] CHECK_CYCLES = 7'd10;
    localparam logic [6:0] FIRE_CYCLES = 7'd60;
    localparam logic [6:0] HOLD_CYCLES = 7'd60;

    typedef enum logic [3:0] {
        IDLE,
        WAKE,
        FIRST_CLEAR,
        FIRST_SETTLE,
        SELF_CHECK,
        CHECK_RECOVER,
        SECOND_CLEAR,
        SECOND_SETTLE,
        FIRING,
        HOLDING
    } state_t;

    state_t state;
    logic [6:0] timer;
    logic healthy;
    logic firing;
    logic [3:0] fire_delayed;

    logic [2:0] start_sync;
    logic [1:0] uv_sync;
    logic [1:0] ov_sync;
    logic [1:0] fired_sync;

    logic start_rise;
    logic uv_seen;
    logic ov_seen;
    logic fired_seen;
    logic expired;

    // input synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= '0;
            uv_sync <= '0;
            ov_sync <= '0;
            fired_sync <= '0;
        end else begin
            start_sync <= {start_sync[1:0], start};
            uv_sync <= {uv_sync[0], uv_flag};
            ov_sync <= {ov_sync[0], ov_flag};
            fired_sync <= {fired_sync[0], fired};
        end
    end

    assign start_rise = start_sync[1] & ~start_sync[2];
    assign uv_seen = uv_sync[1];
    assign ov_seen = ov_sync[1];
    assign fired_seen = fired_sync[1];
    assign expired = (timer == 7'd0);

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            healthy <= 1'b0;
            test_en <= 1'b0;
            check <= 1'b0;
            clear <= 1'b0;
            firing <= 1'b0;
            done <= 1'b0;
            pass <= 1'b0;
        end else begin
            if (!expired)
                timer <= timer - 7'd1;

            case (state)
                IDLE: begin
                    if (start_rise) begin
                        done <= 1'b0;
                        pass <= 1'b0;
                        healthy <= 1'b1;
                        test_en <= 1'b1;
                        timer <= WAKE_CYCLES - 7'd1;
                        state <= WAKE;
                    end
                end

                WAKE: begin
                    if (expired) begin
                        clear <= 1'b1;
                        timer <= CLEAR_CYCLES - 7'd1;
                        state <= FIRST_CLEAR;
                    end
                end

                // the flag latches power up in no defined state, so they are cleared before the check
                FIRST_CLEAR: begin
                    if (expired) begin
                        clear <= 1'b0;
                        timer <= SETTLE_CYCLES - 7'd1;
                        state <= FIRST_SETTLE;
                    end
                end

                FIRST_SETTLE: begin
                    if (expired) begin
                        if (uv_seen || ov_seen || fired_seen)
                            healthy <= 1'b0;
                        check <= 1'b1;
                        timer <= CHECK_CYCLES - 7'd1;
                        state <= SELF_CHECK;
                    end
                end

                SELF_CHECK: begin
                    if (expired) begin
                        if (!(uv_seen && ov_seen))
                            healthy <= 1'b0;
                        check <= 1'b0;
                        timer <= SETTLE_CYCLES - 7'd1;
                        state <= CHECK_RECOVER;
                    end
                end

                // let the comparators swing back before clear is released
                CHECK_RECOVER: begin
                    if (expired) begin
                        clear <= 1'b1;
                        timer <= CLEAR_CYCLES - 7'd1;
                        state <= SECOND_CLEAR;
                    end
                end

                SECOND_CLEAR: begin
                    if (expired) begin
                        clear <= 1'b0;
                        timer <= SETTLE_CYCLES - 7'd1;
                        state <= SECOND_SETTLE;
                    end
                end

                SECOND_SETTLE: begin
                    if (expired) begin
                        if (uv_seen || ov_seen || fired_seen)
                            healthy <= 1'b0;
                        firing <= 1'b1;
                        timer <= FIRE_CYCLES - 7'd1;
                        state <= FIRING;
                    end
                end

                FIRING: begin
                    if (expired) begin
                        firing <= 1'b0;
                        timer <= HOLD_CYCLES - 7'd1;
                        state <= HOLDING;
                    end
                end

                HOLDING: begin
                    if (expired) begin
                        test_en <= 1'b0;
                        done <= 1'b1;
                        pass <= healthy && fired_seen && !uv_seen && !ov_seen;
                        state <= IDLE;
                    end
                end

                default: begin
                    test_en <= 1'b0;
                    check <= 1'b0;
                    clear <= 1'b0;
                    firing <= 1'b0;
                    state <= IDLE;
                end
            endcase
        end
    end

    // the sink's five segments follow one clock apart on both edges, which times the 500 ns ramp
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            fire_delayed <= '0;
        else
            fire_delayed <= {fire_delayed[2:0], firing};
    end

    assign fire = {fire_delayed, firing};

endmodule
