// Mode controller of tiarect, clocked by CLK1 (one edge per carrier cycle) in the DVDD domain.
// It divides the carrier by 16 and gives the ramp a one-cycle reset at the start of every PWM
// period, and holds that reset through its own reset so that the bridge rectifies until the count
// starts. Around each reset it wakes the half sides two cycles early and, for the four cycles after
// it, keeps the shunt from closing again, so that a 1X burst lasts at least three cycles. A rising TEST forces 1X for 100 cycles so that the delay loops settle, then freezes the
// samplers, hands 1X back to the PWM loop and steps the readout mux through the four control
// voltages, 16 cycles each, holding the last one until TEST falls. The readout path is enabled
// from the start of the forced phase, so the mux's charge sharing onto the first control voltage
// happens while its loop can still correct it.
`timescale 1ns / 1ps

module mode_controller #(
    parameter int unsigned FORCE_CYCLES = 100,
    parameter int unsigned STEP_CYCLES = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       stu,
    input  logic       test,
    output logic       ramp_rst,
    output logic       force_1x,
    output logic       freeze,
    output logic [1:0] sel,
    output logic       read_en,
    output logic       wake,
    output logic       min_burst
);

    typedef enum logic [1:0] {
        IDLE,
        FORCE,
        READ,
        HOLD
    } state_t;

    logic       async_reset_n;
    logic       reset_sync_1, reset_sync_2;
    logic       test_sync_1, test_sync_2;
    logic [3:0] period_count;
    logic [6:0] cycle_count;
    state_t     state;

    // reset: asserted at once by RST_N or a low STU, released on the clock
    assign async_reset_n = rst_n & stu;

    always_ff @(posedge clk or negedge async_reset_n) begin
        if (!async_reset_n) begin
            reset_sync_1 <= 1'b0;
            reset_sync_2 <= 1'b0;
        end else begin
            reset_sync_1 <= 1'b1;
            reset_sync_2 <= reset_sync_1;
        end
    end

    // TEST synchroniser
    always_ff @(posedge clk or negedge reset_sync_2) begin
        if (!reset_sync_2) begin
            test_sync_1 <= 1'b0;
            test_sync_2 <= 1'b0;
        end else begin
            test_sync_1 <= test;
            test_sync_2 <= test_sync_1;
        end
    end

    // divide by 16
    // wake covers counts 14, 15 and the reset cycle; min_burst covers counts 1 to 4, because a
    // burst starts at a CLK1 edge inside the reset cycle and must last three whole cycles
    always_ff @(posedge clk or negedge reset_sync_2) begin
        if (!reset_sync_2) begin
            period_count <= '0;
            ramp_rst     <= 1'b1;
            wake         <= 1'b1;
            min_burst    <= 1'b0;
        end else begin
            period_count <= period_count + 4'd1;
            ramp_rst     <= (period_count == 4'd15);
            wake         <= (period_count >= 4'd13);
            min_burst    <= (period_count <= 4'd3);
        end
    end

    // test sequence
    always_ff @(posedge clk or negedge reset_sync_2) begin
        if (!reset_sync_2) begin
            state       <= IDLE;
            cycle_count <= '0;
            sel         <= 2'd0;
        end else begin
            case (state)
                IDLE: begin
                    cycle_count <= '0;
                    sel         <= 2'd0;
                    if (test_sync_2) state <= FORCE;
                end
                FORCE: begin
                    if (!test_sync_2) begin
                        state <= IDLE;
                    end else if (cycle_count == 7'(FORCE_CYCLES - 1)) begin
                        state       <= READ;
                        cycle_count <= '0;
                    end else begin
                        cycle_count <= cycle_count + 7'd1;
                    end
                end
                READ: begin
                    if (!test_sync_2) begin
                        state <= IDLE;
                    end else if (cycle_count == 7'(STEP_CYCLES - 1)) begin
                        cycle_count <= '0;
                        if (sel == 2'd3) state <= HOLD;
                        else sel <= sel + 2'd1;
                    end else begin
                        cycle_count <= cycle_count + 7'd1;
                    end
                end
                HOLD: begin
                    if (!test_sync_2) state <= IDLE;
                end
                default: state <= IDLE;
            endcase
        end
    end

    assign force_1x = (state == FORCE);
    assign freeze   = (state == READ) || (state == HOLD);
    assign read_en  = (state != IDLE);

endmodule
