// Averaged real-number model of tiarect, stepped at every half carrier cycle, where the bridge
// can change mode. In 1X each half cycle delivers half the charge that one carrier cycle of the
// transistor bench delivers at the present V_O and link coupling, and in 0X the shunt delivers none.
// The ramp, the PWM comparator and the type-II error amplifier follow the parameters that the block
// benches measured at the corner, and the zvs latch sets and clears at half-cycle boundaries.
`timescale 1ns / 1ps

module tiarect_model #(
    parameter real CARRIER_HZ = 6.78e6,
    parameter real LOAD_F = 1.0e-6,
    parameter real VO_START = 1.8,
    parameter int unsigned TABLE_POINTS = 16
) (
    input  logic ramp_rst,
    input  logic force_1x,
    input  logic min_burst,
    input  logic wake,
    input  real  rload,
    input  real  coupling,
    input  real  injection,
    output logic clk1,
    output real  vo,
    output real  ea,
    output real  ramp,
    output logic p,
    output logic gs,
    output real  input_power,
    output real  load_current
);

    localparam real HALF_S = 0.5 / CARRIER_HZ;
    localparam real HALF_NS = HALF_S * 1.0e9;
    localparam real PI = 3.14159265358979;

    // block parameters, read from the file named by +model_params
    real pedestal_v, ramp_clamp_v, ramp_slope_v_per_s;
    real pwm_delay_s;
    real ea_gain, ea_zero_hz, ea_pole_hz, ea_floor_v, ea_top_v, vo_set_v;
    real control_awake_a, control_asleep_a;
    real drive_charge_c;
    real shunt_energy_j [2];
    real link_coupling [2];
    real table_vo [2][TABLE_POINTS];
    real table_charge [2][TABLE_POINTS];
    real table_energy [2][TABLE_POINTS];
    int  table_size [2];

    // loop state
    real filtered_error, integral_error;

    task automatic read_parameters();
        string path, key;
        int file, found, row, seen;
        real value, k_value, vo_value, charge_value, energy_value;
        if (!$value$plusargs("model_params=%s", path)) $fatal(1, "tiarect_model: no +model_params file");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tiarect_model: cannot open %s", path);
        seen = 0;
        table_size[0] = 0;
        table_size[1] = 0;
        while ($fscanf(file, "%s", key) == 1) begin
            if (key == "table") begin
                found = $fscanf(file, "%f %f %f %f", k_value, vo_value, charge_value, energy_value);
                if (found != 4) $fatal(1, "tiarect_model: short table row in %s", path);
                row = (k_value < 0.15) ? 0 : 1;
                if (table_size[row] >= TABLE_POINTS) $fatal(1, "tiarect_model: table too long");
                link_coupling[row] = k_value;
                table_vo[row][table_size[row]] = vo_value;
                table_charge[row][table_size[row]] = charge_value;
                table_energy[row][table_size[row]] = energy_value;
                table_size[row] += 1;
            end else if (key == "shunt") begin
                found = $fscanf(file, "%f %f", k_value, value);
                if (found != 2) $fatal(1, "tiarect_model: short shunt row in %s", path);
                shunt_energy_j[(k_value < 0.15) ? 0 : 1] = value;
            end else begin
                if ($fscanf(file, "%f", value) != 1) $fatal(1, "tiarect_model: no value for %s", key);
                seen += 1;
                if (key == "pedestal_v") pedestal_v = value;
                else if (key == "ramp_clamp_v") ramp_clamp_v = value;
                else if (key == "ramp_slope_v_per_s") ramp_slope_v_per_s = value;
                else if (key == "pwm_delay_s") pwm_delay_s = value;
                else if (key == "ea_gain") ea_gain = value;
                else if (key == "ea_zero_hz") ea_zero_hz = value;
                else if (key == "ea_pole_hz") ea_pole_hz = value;
                else if (key == "ea_floor_v") ea_floor_v = value;
                else if (key == "ea_top_v") ea_top_v = value;
                else if (key == "vo_set_v") vo_set_v = value;
                else if (key == "control_awake_a") control_awake_a = value;
                else if (key == "control_asleep_a") control_asleep_a = value;
                else if (key == "drive_charge_c") drive_charge_c = value;
                else $fatal(1, "tiarect_model: unknown parameter %s", key);
            end
        end
        $fclose(file);
        if (seen != 13) $fatal(1, "tiarect_model: %0d of 13 parameters in %s", seen, path);
        if (table_size[0] < 2 || table_size[1] < 2) $fatal(1, "tiarect_model: the charge table needs two couplings");
    endtask

    // linear in V_O within one coupling's table, extrapolated past its ends
    function automatic real along_vo(int row, real v, bit energy);
        int i;
        real fraction, low, high;
        i = 0;
        while (i < table_size[row] - 2 && v > table_vo[row][i + 1]) i += 1;
        fraction = (v - table_vo[row][i]) / (table_vo[row][i + 1] - table_vo[row][i]);
        low = energy ? table_energy[row][i] : table_charge[row][i];
        high = energy ? table_energy[row][i + 1] : table_charge[row][i + 1];
        return low + fraction * (high - low);
    endfunction

    // linear in k between the two measured couplings
    function automatic real along_link(real low, real high, real k);
        return low + (k - link_coupling[0]) * (high - low) / (link_coupling[1] - link_coupling[0]);
    endfunction

    function automatic real cycle_charge(real v, real k);
        return along_link(along_vo(0, v, 0), along_vo(1, v, 0), k);
    endfunction

    function automatic real cycle_energy(real v, real k);
        return along_link(along_vo(0, v, 1), along_vo(1, v, 1), k);
    endfunction

    function automatic real shunt_energy(real k);
        return along_link(shunt_energy_j[0], shunt_energy_j[1], k);
    endfunction

    // ramp as the PWM comparator sees it, pwm_delay_s late
    function automatic real delayed_ramp();
        if (ramp_rst) return pedestal_v;
        if (ramp >= ramp_clamp_v) return ramp_clamp_v;
        return (ramp - ramp_slope_v_per_s * pwm_delay_s > pedestal_v) ? ramp - ramp_slope_v_per_s * pwm_delay_s
                                                                     : pedestal_v;
    endfunction

    // one half cycle in the present mode, then the mode for the next
    task automatic half_cycle();
        real charge, energy, control, output_current, error, proposed;

        // bridge and load
        control = (gs && !wake) ? control_asleep_a : control_awake_a;
        output_current = vo / rload + control;
        if (gs) begin
            charge = 0.0;
            energy = 0.5 * shunt_energy(coupling);
        end else begin
            charge = 0.5 * (cycle_charge(vo, coupling) - drive_charge_c);
            energy = 0.5 * cycle_energy(vo, coupling);
        end
        load_current = charge / HALF_S - control;
        vo = vo + (charge - output_current * HALF_S) / LOAD_F;
        input_power = energy / HALF_S;

        // ramp
        if (ramp_rst) ramp = pedestal_v;
        else if (ramp + ramp_slope_v_per_s * HALF_S < ramp_clamp_v) ramp = ramp + ramp_slope_v_per_s * HALF_S;
        else ramp = ramp_clamp_v;

        // type-II error amplifier, held while 1X is forced
        error = vo_set_v - (vo + injection);
        if (!force_1x) begin
            filtered_error = filtered_error + (error - filtered_error) * (1.0 - $exp(-2.0 * PI * ea_pole_hz * HALF_S));
            proposed = integral_error + 2.0 * PI * ea_zero_hz * filtered_error * HALF_S;
            // The clamps stop the output, so the integrator must not run on past them.
            if (!((ea_gain * (filtered_error + proposed) > ea_top_v && proposed > integral_error) ||
                  (ea_gain * (filtered_error + proposed) < ea_floor_v && proposed < integral_error)))
                integral_error = proposed;
        end
        ea = ea_gain * (filtered_error + integral_error);
        if (ea > ea_top_v) ea = ea_top_v;
        if (ea < ea_floor_v) ea = ea_floor_v;

        // PWM comparator and zvs latch
        p = delayed_ramp() > ea;
        if (gs) begin
            if (!p || force_1x) gs = 1'b0;
        end else if (p && !force_1x && !min_burst) begin
            gs = 1'b1;
        end
    endtask

    // start from the same duty formula as the whole-circuit benches: D0 = 1.8 V / (R_L x 50 mA)
    // mapped through the nominal ramp of 1 uA into 4.1 pF over 15 cycles above 80 mV
    task automatic start_state();
        real duty, ea_start;
        duty = 1.8 / (rload * 50.0e-3);
        if (duty > 1.0) duty = 1.0;
        ea_start = 0.08 + duty * 1.0e-6 / 4.1e-12 * 15.0 / CARRIER_HZ;
        filtered_error = 0.0;
        integral_error = ea_start / ea_gain;
        ea = ea_start;
        ramp = pedestal_v;
        vo = VO_START;
        gs = 1'b0;
        p = 1'b0;
        input_power = 0.0;
        load_current = 0.0;
    endtask

    initial begin
        clk1 = 1'b0;
        read_parameters();
        #0 start_state();
        forever begin
            #(HALF_NS);
            clk1 = 1'b1;
            half_cycle();
            #(HALF_NS);
            clk1 = 1'b0;
            half_cycle();
        end
    end

endmodule
