// Self-checking testbench of the mode controller around the averaged rectifier model
`timescale 1ns / 1ps

module logic_tb;

    localparam int SYNC_EDGES = 2;
    localparam int PERIOD_CYCLES = 16;
    localparam int FORCE_CYCLES = 100;
    localparam int STEP_CYCLES = 16;
    localparam int NEVER = 1 << 30;
    localparam int MAX_MESSAGES = 40;

    logic       rst_n, stu, test;
    logic       clk;
    logic       ramp_rst, force_1x, freeze, read_en, wake, min_burst;
    logic [1:0] sel;
    logic       lose_ramp_rst;
    logic       pwm_request, shunt;
    real        vo, error_voltage, ramp, input_power, load_current;
    real        rload = 200.0;
    real        coupling = 0.2;
    real        injection = 0.0;

    mode_controller controller (
        .clk      (clk),
        .rst_n    (rst_n),
        .stu      (stu),
        .test     (test),
        .ramp_rst (ramp_rst),
        .force_1x (force_1x),
        .freeze   (freeze),
        .sel      (sel),
        .read_en  (read_en),
        .wake     (wake),
        .min_burst(min_burst)
    );

    tiarect_model model (
        .ramp_rst    (ramp_rst && !lose_ramp_rst),
        .force_1x    (force_1x),
        .min_burst   (min_burst),
        .wake        (wake),
        .rload       (rload),
        .coupling    (coupling),
        .injection   (injection),
        .clk1        (clk),
        .vo          (vo),
        .ea          (error_voltage),
        .ramp        (ramp),
        .p           (pwm_request),
        .gs          (shunt),
        .input_power (input_power),
        .load_current(load_current)
    );

    // carrier cycles, counted at every rising CLK1 edge
    int cycle = 0;
    always @(posedge clk) cycle <= cycle + 1;

    // failure count
    int failures = 0;
    string step = "power-up";

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_MESSAGES) $display("FAIL cycle %0d, %s: %s", cycle, step, message);
    endtask

    // When the testbench changed the inputs, in cycles. Inputs change only between a falling
    // and a rising edge, so the next rising edge is the first to see a change.
    int active_cycle = NEVER;
    int test_rise_cycle = NEVER;
    int test_fall_cycle = NEVER;
    int last_rise_cycle = NEVER;
    int last_fall_cycle = NEVER;

    function automatic bit in_reset();
        return !(rst_n === 1'b1 && stu === 1'b1) || cycle < active_cycle;
    endfunction

    // expected outputs
    typedef struct packed {
        logic       ramp_rst;
        logic       wake;
        logic       min_burst;
        logic       force_1x;
        logic       freeze;
        logic       read_en;
        logic [1:0] sel;
    } outputs_t;

    function automatic outputs_t apply_sequence(input outputs_t want, input int rise, input int fall);
        int start, stop, n;

        if (rise == NEVER) return want;
        start = ((rise > active_cycle - 1) ? rise : active_cycle - 1) + SYNC_EDGES + 1;
        stop = (fall == NEVER) ? NEVER : fall + SYNC_EDGES + 1;
        if (cycle < start || cycle >= stop) return want;
        n = cycle - start;
        want.read_en = 1'b1;
        if (n < FORCE_CYCLES) begin
            want.force_1x = 1'b1;
            want.sel = 2'd0;
        end else begin
            want.freeze = 1'b1;
            n = (n - FORCE_CYCLES) / STEP_CYCLES;
            want.sel = (n > 3) ? 2'd3 : 2'(n);
        end
        return want;
    endfunction

    function automatic outputs_t expected();
        outputs_t want;
        int phase;

        want.ramp_rst = 1'b1;
        want.wake = 1'b1;
        want.min_burst = 1'b0;
        want.force_1x = 1'b0;
        want.freeze = 1'b0;
        want.read_en = 1'b0;
        want.sel = 2'bxx;
        if (in_reset()) return want;

        // PWM period: the ramp reset opens it, WAKE leads it by two cycles, MIN_BURST follows it
        phase = (cycle - active_cycle + 1) % PERIOD_CYCLES;
        want.ramp_rst = (phase == 0);
        want.wake = (phase == 0) || (phase >= PERIOD_CYCLES - 2);
        want.min_burst = (phase >= 1) && (phase <= 4);

        // test sequence, and the one before while the synchroniser still passes its end
        want = apply_sequence(want, test_rise_cycle, test_fall_cycle);
        want = apply_sequence(want, last_rise_cycle, last_fall_cycle);
        return want;
    endfunction

    function automatic outputs_t observed();
        outputs_t got;
        got.ramp_rst = ramp_rst;
        got.wake = wake;
        got.min_burst = min_burst;
        got.force_1x = force_1x;
        got.freeze = freeze;
        got.read_en = read_en;
        got.sel = sel;
        return got;
    endfunction

    task automatic compare(input string when);
        outputs_t want, got;
        want = expected();
        got = observed();
        if (got.ramp_rst !== want.ramp_rst) fail($sformatf("%sRAMP_RST %b, want %b", when, got.ramp_rst, want.ramp_rst));
        if (got.wake !== want.wake) fail($sformatf("%sWAKE %b, want %b", when, got.wake, want.wake));
        if (got.min_burst !== want.min_burst) fail($sformatf("%sMIN_BURST %b, want %b", when, got.min_burst, want.min_burst));
        if (got.force_1x !== want.force_1x) fail($sformatf("%sFORCE_1X %b, want %b", when, got.force_1x, want.force_1x));
        if (got.freeze !== want.freeze) fail($sformatf("%sFREEZE %b, want %b", when, got.freeze, want.freeze));
        if (got.read_en !== want.read_en) fail($sformatf("%sREAD_EN %b, want %b", when, got.read_en, want.read_en));
        if (want.read_en && got.sel !== want.sel) fail($sformatf("%sSEL %0d, want %0d", when, got.sel, want.sel));
    endtask

    // every cycle, in the middle, once DVDD is up
    bit checking = 1'b0;
    always @(negedge clk) if (checking) compare("");

    // Scenario steps act 1 ns after the falling edge, clear of the checks on that edge.
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
        #1;
    endtask

    task automatic set_reset(input logic rst_n_value, input logic stu_value);
        bit was_reset;
        was_reset = in_reset();
        rst_n = rst_n_value;
        stu = stu_value;
        if (rst_n === 1'b1 && stu === 1'b1) begin
            if (was_reset) active_cycle = cycle + SYNC_EDGES + 1;
        end else begin
            active_cycle = NEVER;
            last_rise_cycle = NEVER;

            // The reset is asynchronous, so the outputs must follow before the next edge.
            #1 compare("1 ns into reset, ");
        end
    endtask

    task automatic set_test(input logic value);
        test = value;
        if (value) begin
            last_rise_cycle = test_rise_cycle;
            last_fall_cycle = test_fall_cycle;
            test_rise_cycle = cycle;
            test_fall_cycle = NEVER;
        end else begin
            test_fall_cycle = cycle;
        end
    endtask

    // whole test sequence, TEST falling after the given number of cycles
    task automatic run_sequence(input int high_cycles);
        set_test(1'b1);
        cycles(high_cycles);
        set_test(1'b0);
        cycles(SYNC_EDGES + 4);
    endtask

    // V_O of the model against the window of the specification
    localparam real VO_MIN = 1.746;
    localparam real VO_MAX = 1.854;
    real vo_low, vo_high;

    task automatic watch_vo(input int count, input string what, input bit judged);
        vo_low = 1.0e9;
        vo_high = -1.0e9;
        repeat (count) begin
            @(negedge clk);
            if (vo < vo_low) vo_low = vo;
            if (vo > vo_high) vo_high = vo;
        end
        $display("%s: V_O %.4f to %.4f V over %0d cycles", what, vo_low, vo_high, count);
        if (judged && (vo_low < VO_MIN || vo_high > VO_MAX))
            fail($sformatf("%s: V_O %.4f to %.4f V leaves %.3f to %.3f V", what, vo_low, vo_high, VO_MIN, VO_MAX));
    endtask

    real vo_before;

    initial begin
        step = "DVDD after STU, RST_N held low by the host";
        rst_n = 1'b0;
        stu = 1'b1;
        test = 1'b0;
        lose_ramp_rst = 1'b0;
        #1 compare("at once, ");
        cycles(2);
        checking = 1'b1;
        cycles(6);
        set_reset(1'b1, 1'b1);

        step = "divide by 16, WAKE and MIN_BURST";
        cycles(8 * PERIOD_CYCLES);

        step = "loop around the model";
        cycles(40 * PERIOD_CYCLES);
        watch_vo(20 * PERIOD_CYCLES, "regulating", 1'b1);

        step = "one RAMP_RST lost";
        fork
            begin
                lose_ramp_rst = 1'b1;
                cycles(PERIOD_CYCLES);
                lose_ramp_rst = 1'b0;
            end
        join_none
        watch_vo(20 * PERIOD_CYCLES, "one RAMP_RST lost", 1'b1);

        // With every ramp reset lost, V_EA must climb to its top clamp, after which the loop
        // regulates by bang-bang action. The move there and back is printed, not judged.
        step = "RAMP_RST lost";
        lose_ramp_rst = 1'b1;
        watch_vo(40 * PERIOD_CYCLES, "RAMP_RST lost, settling", 1'b0);
        watch_vo(20 * PERIOD_CYCLES, "RAMP_RST lost, settled", 1'b1);
        lose_ramp_rst = 1'b0;
        step = "RAMP_RST back";
        watch_vo(30 * PERIOD_CYCLES, "RAMP_RST back, settling", 1'b0);
        watch_vo(20 * PERIOD_CYCLES, "RAMP_RST back, settled", 1'b1);

        step = "whole sequence";
        vo_before = vo;
        set_test(1'b1);
        cycles(SYNC_EDGES + 1 + FORCE_CYCLES);
        if (!(vo > vo_before)) fail($sformatf("V_O %.4f V after 100 forced cycles, %.4f V before", vo, vo_before));
        cycles(4 * STEP_CYCLES + 40);
        set_test(1'b0);
        cycles(SYNC_EDGES + 4);

        step = "TEST falling in the synchroniser";
        run_sequence(2);
        step = "TEST falling in FORCE";
        run_sequence(50);
        step = "TEST falling as FORCE ends";
        run_sequence(FORCE_CYCLES);
        run_sequence(FORCE_CYCLES + 1);
        step = "TEST falling in each step";
        run_sequence(SYNC_EDGES + 1 + FORCE_CYCLES + 5);
        run_sequence(SYNC_EDGES + 1 + FORCE_CYCLES + STEP_CYCLES + 7);
        run_sequence(SYNC_EDGES + 1 + FORCE_CYCLES + 2 * STEP_CYCLES + 15);
        step = "TEST falling in the hold";
        run_sequence(SYNC_EDGES + 1 + FORCE_CYCLES + 3 * STEP_CYCLES + 1);

        step = "TEST low for one cycle";
        set_test(1'b1);
        cycles(70);
        set_test(1'b0);
        cycles(1);
        set_test(1'b1);
        cycles(SYNC_EDGES + 1 + FORCE_CYCLES + 4 * STEP_CYCLES + 3);
        set_test(1'b0);
        cycles(SYNC_EDGES + 4);

        step = "TEST rising during reset";
        set_reset(1'b0, 1'b1);
        cycles(3);
        set_test(1'b1);
        cycles(5);
        set_reset(1'b1, 1'b1);
        cycles(SYNC_EDGES + FORCE_CYCLES + 4 * STEP_CYCLES + 10);
        set_test(1'b0);
        cycles(SYNC_EDGES + 4);

        step = "STU falling in FORCE";
        set_test(1'b1);
        cycles(60);
        set_reset(1'b1, 1'b0);
        cycles(5);
        set_reset(1'b1, 1'b1);
        step = "STU falling in a step";
        cycles(SYNC_EDGES * 2 + 1 + FORCE_CYCLES + 20);
        set_reset(1'b1, 1'b0);
        cycles(3);
        set_reset(1'b1, 1'b1);
        cycles(SYNC_EDGES * 2 + 1 + FORCE_CYCLES + 4 * STEP_CYCLES + 10);
        set_test(1'b0);
        cycles(SYNC_EDGES + 4);

        step = "RST_N after STU";
        set_reset(1'b0, 1'b1);
        cycles(4);
        set_reset(1'b1, 1'b1);
        cycles(3 * PERIOD_CYCLES);
        step = "STU after RST_N";
        set_reset(1'b1, 1'b0);
        cycles(4);
        set_reset(1'b1, 1'b1);
        cycles(3 * PERIOD_CYCLES);

        $display("logic_tb: %0d cycles", cycle);
        $display("failures = %0d", failures);
        $finish;
    end

    // The scenario is bounded in cycles, so a stopped clock must end the run.
    initial begin
        #20ms;
        $fatal(1, "logic_tb: time out at cycle %0d", cycle);
    end

endmodule
