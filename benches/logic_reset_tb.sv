// Reset test of the mode controller: unknown inputs, then reset, then no unknown output
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real HALF_PERIOD = 73.75;

    logic       clk, rst_n, stu, test;
    logic       ramp_rst, force_1x, freeze, read_en, wake, min_burst;
    logic [1:0] sel;
    bit         clock_on = 1'b0;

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

    // unknown until started
    initial begin
        clk = 1'bx;
        wait (clock_on);
        forever begin
            clk = 1'b0;
            #HALF_PERIOD clk = 1'b1;
            #HALF_PERIOD;
        end
    end

    int unknowns = 0;
    int samples = 0;

    task automatic sample(input string when);
        logic [7:0] outputs;
        outputs = {ramp_rst, force_1x, freeze, read_en, wake, min_burst, sel};
        samples++;
        if ($isunknown(outputs)) begin
            unknowns += $countbits(outputs, 1'bx, 1'bz);
            $display("UNKNOWN %s: RAMP_RST FORCE_1X FREEZE READ_EN WAKE MIN_BURST SEL = %b", when, outputs);
        end
    endtask

    task automatic cycles(input int count, input string when);
        repeat (count) begin
            @(negedge clk);
            sample(when);
        end
    endtask

    initial begin
        rst_n = 1'bx;
        stu = 1'bx;
        test = 1'bx;
        #500;

        // RST_N alone, with no clock yet
        rst_n = 1'b0;
        #1 sample("RST_N low, no clock");
        clock_on = 1'b1;
        cycles(4, "in reset, STU and TEST unknown");
        stu = 1'b1;
        test = 1'b0;
        cycles(4, "in reset");
        rst_n = 1'b1;
        cycles(40, "after reset");
        test = 1'b1;
        cycles(200, "test sequence");
        test = 1'b0;
        cycles(10, "after the test sequence");

        // every input unknown again, then STU alone
        rst_n = 1'bx;
        stu = 1'bx;
        test = 1'bx;
        #2000;
        stu = 1'b0;
        #1 sample("STU low, RST_N unknown");
        cycles(4, "in reset by STU");
        rst_n = 1'b1;
        test = 1'b0;
        stu = 1'b1;
        cycles(40, "after reset by STU");

        $display("logic_reset_tb: %0d samples", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
