// Mode controller around the averaged model, for the loop, load-step and link-drop runs.
`timescale 1ns / 1ps

module model_bench;

    real  rload, coupling, injection;
    real  rload_after, coupling_after, inject_hz, inject_v;
    int   cycles, change_cycle, cycle;
    logic clk1, rst_n;
    logic ramp_rst, force_1x, freeze, read_en, wake, min_burst;
    logic [1:0] sel;
    logic p, gs;
    real  vo, ea, ramp, input_power, load_current;
    string path;
    int   file;

    mode_controller controller (
        .clk(clk1), .rst_n(rst_n), .stu(1'b1), .test(1'b0),
        .ramp_rst(ramp_rst), .force_1x(force_1x), .freeze(freeze), .sel(sel),
        .read_en(read_en), .wake(wake), .min_burst(min_burst)
    );

    tiarect_model rectifier (
        .ramp_rst(ramp_rst), .force_1x(force_1x), .min_burst(min_burst), .wake(wake),
        .rload(rload), .coupling(coupling), .injection(injection),
        .clk1(clk1), .vo(vo), .ea(ea), .ramp(ramp), .p(p), .gs(gs),
        .input_power(input_power), .load_current(load_current)
    );

    // run settings
    initial begin
        if (!$value$plusargs("rload=%f", rload)) rload = 200.0;
        if (!$value$plusargs("coupling=%f", coupling)) coupling = 0.2;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 400;
        if (!$value$plusargs("change_cycle=%d", change_cycle)) change_cycle = -1;
        if (!$value$plusargs("rload_after=%f", rload_after)) rload_after = rload;
        if (!$value$plusargs("coupling_after=%f", coupling_after)) coupling_after = coupling;
        if (!$value$plusargs("inject_hz=%f", inject_hz)) inject_hz = 0.0;
        if (!$value$plusargs("inject_v=%f", inject_v)) inject_v = 0.0;
        if (!$value$plusargs("out=%s", path)) path = "model.txt";
        injection = 0.0;
        rst_n = 1'b0;
        cycle = 0;
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "model_bench: cannot write %s", path);
        $fwrite(file, "time vo iload pin gs ramp_rst ea ramp injection\n");
    end

    // host reset for the first two carrier cycles, as on the whole-circuit benches
    always @(posedge clk1) begin
        cycle <= cycle + 1;
        if (cycle == 1) rst_n <= 1'b1;
        if (cycle == change_cycle) begin
            rload <= rload_after;
            coupling <= coupling_after;
        end
        if (cycle == cycles) begin
            $fclose(file);
            $finish;
        end
    end

    // sine on the sensed V_O, and one table row a half cycle after the start
    always @(clk1) begin
        if ($realtime > 0) begin
            injection = inject_v * $sin(2.0 * 3.14159265358979 * inject_hz * $realtime * 1.0e-9);
            $fwrite(file, "%.9e %.9e %.9e %.9e %0d %0d %.9e %.9e %.9e\n", $realtime * 1.0e-9, vo, load_current,
                    input_power, gs, ramp_rst, ea, ramp, injection);
        end
    end

endmodule
