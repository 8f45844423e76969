// Real-number model of the macro's analog side: array, columns, footer and clamp.
// Storage, bit-line split, sensing and the source line VSSV follow the equations below,
// whose parameters come from the fit of block runs (scripts/model_fit.py). VSSV moves
// exponentially toward its target, so a sleep of any length costs no simulation steps.
`timescale 1ns / 1ps

module sram16x16_model #(parameter string PARAMS = "build/model/params_tt.txt") (
    input  logic        VDD_OK,
    input  logic [15:0] WL,
    input  logic        PRE_N,
    input  logic        WE,
    input  logic [15:0] WD,
    input  logic [15:0] WDB,
    input  logic        SAE,
    input  logic        FOOT_EN,
    output logic [15:0] SO,
    output logic        PRE_N_FAR
);
    localparam int TERMS = 5;
    localparam int NAMES = 32;
    localparam real WAKE_LEVEL_V = 0.05;

    // fitted and stated parameters
    real vdd, temp, sweep_min_v, sweep_max_v;
    real array_source_c[TERMS];
    real array_supply_c[TERMS];
    real clamp_c[TERMS];
    real footer_on_g1, footer_on_g2, vssv_cap_ff;
    real split_rate_v_per_ns, sense_threshold_v, sae_to_so_ns, pre_far_ns;
    real write_ns, access_limit_v, hold_limit_v;
    real awake_current_a, awake_slope_per_v, array_source_scale_a;

    // figures for a bench to print
    real v_sl;
    real sleep_current;
    real footer_on_leakage;
    real wake_ns;
    real sleep_tau_ns;
    bit  loaded = 0;

    logic [15:0] memory [16];

    // parameter file

    task automatic fail_param(input string why);
        $fatal(1, "sram16x16_model: %s: %s", PARAMS, why);
    endtask

    // parameter names, each given once in any order
    string names[NAMES] = '{
        "vdd", "temp", "sweep_min_v", "sweep_max_v",
        "array_source_c0", "array_source_c1", "array_source_c2", "array_source_c3", "array_source_c4",
        "array_supply_c0", "array_supply_c1", "array_supply_c2", "array_supply_c3", "array_supply_c4",
        "clamp_c0", "clamp_c1", "clamp_c2", "clamp_c3", "clamp_c4",
        "footer_on_g1", "footer_on_g2", "vssv_cap_ff", "split_rate_v_per_ns", "sense_threshold_v",
        "sae_to_so_ns", "pre_far_ns", "write_ns", "access_limit_v", "hold_limit_v",
        "awake_current_a", "awake_slope_per_v", "array_source_scale_a"
    };
    real values[NAMES];

    task automatic assign_params();
        vdd = values[0];
        temp = values[1];
        sweep_min_v = values[2];
        sweep_max_v = values[3];
        for (int k = 0; k < TERMS; k++) begin
            array_source_c[k] = values[4 + k];
            array_supply_c[k] = values[4 + TERMS + k];
            clamp_c[k] = values[4 + 2 * TERMS + k];
        end
        footer_on_g1 = values[19];
        footer_on_g2 = values[20];
        vssv_cap_ff = values[21];
        split_rate_v_per_ns = values[22];
        sense_threshold_v = values[23];
        sae_to_so_ns = values[24];
        pre_far_ns = values[25];
        write_ns = values[26];
        access_limit_v = values[27];
        hold_limit_v = values[28];
        awake_current_a = values[29];
        awake_slope_per_v = values[30];
        array_source_scale_a = values[31];
    endtask

    task automatic load_params();
        int file, count, index;
        string line, name, rest;
        real value;
        bit [NAMES-1:0] seen;
        seen = '0;
        file = $fopen(PARAMS, "r");
        if (file == 0) fail_param("cannot open the parameter file");
        while ($fgets(line, file) > 0) begin
            name = "";
            rest = "";
            count = $sscanf(line, "%s", name);
            if (count < 1 || name.len() == 0 || name.substr(0, 0) == "#") continue;
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count != 2) fail_param({"garbled line: ", line});
            if (value != value) fail_param({"not a number: ", line});
            index = -1;
            for (int k = 0; k < NAMES; k++)
                if (name == names[k]) index = k;
            if (index < 0) fail_param({"unknown parameter ", name});
            if (seen[index]) fail_param({name, " given twice"});
            seen[index] = 1'b1;
            values[index] = value;
        end
        $fclose(file);
        for (int k = 0; k < NAMES; k++)
            if (!seen[k]) fail_param({"no value for ", names[k]});
        assign_params();
    endtask

    // equations

    function automatic real log_poly(input real c0, c1, c2, c3, c4, input real v);
        return c0 + v * (c1 + v * (c2 + v * (c3 + v * c4)));
    endfunction

    // current the array's cells push into VSSV, asleep, against the VSSV level; it changes
    // sign where the source line's junctions to the substrate take over
    function automatic real array_source_current(input real v);
        return array_source_scale_a * $sinh(log_poly(array_source_c[0], array_source_c[1], array_source_c[2],
                                                     array_source_c[3], array_source_c[4], v));
    endfunction

    // current the array draws from VDD, bit lines and word lines, against the VSSV level
    function automatic real array_sleep_current(input real v);
        return $exp(log_poly(array_supply_c[0], array_supply_c[1], array_supply_c[2], array_supply_c[3],
                             array_supply_c[4], v));
    endfunction

    // current the clamp and the off footer sink from VSSV
    function automatic real clamp_log(input real v);
        return log_poly(clamp_c[0], clamp_c[1], clamp_c[2], clamp_c[3], clamp_c[4], v);
    endfunction

    function automatic real clamp_current(input real v);
        return $exp(clamp_log(v));
    endfunction

    // VSSV asleep, where the array's and the clamp's currents meet
    function automatic real solve_vsl();
        real low, high, middle;
        low = sweep_min_v;
        high = sweep_max_v;
        if (array_source_current(low) <= clamp_current(low) || array_source_current(high) >= clamp_current(high))
            $fatal(1, "sram16x16_model: the array's and the clamp's currents do not cross between %g and %g V",
                   low, high);
        for (int step = 0; step < 60; step++) begin
            middle = 0.5 * (low + high);
            if (array_source_current(middle) > clamp_current(middle)) low = middle;
            else high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // the array's current awake, with VSSV at the array's current over the footer's conductance
    function automatic real footer_on_leakage_at();
        real source_line;
        source_line = awake_current_a / footer_on_g1;
        return awake_current_a * $exp(awake_slope_per_v * source_line);
    endfunction

    // time for the on footer, I = g1 V + g2 V^2, to discharge VSSV from v_start to the
    // wake level: the integral of C dV / I
    function automatic real wake_time_ns(input real v_start);
        real c;
        c = vssv_cap_ff * 1e-15;
        if (v_start <= WAKE_LEVEL_V) return 0.0;
        return c / footer_on_g1 * ($ln(v_start / WAKE_LEVEL_V)
               - $ln((footer_on_g1 + footer_on_g2 * v_start) / (footer_on_g1 + footer_on_g2 * WAKE_LEVEL_V))) * 1e9;
    endfunction

    // small-signal time constant of VSSV around V_SL with the footer off
    function automatic real sleep_time_constant_ns(input real v);
        real slope;
        slope = (clamp_current(v + 1e-3) - array_source_current(v + 1e-3)
                 - clamp_current(v - 1e-3) + array_source_current(v - 1e-3)) / 2e-3;
        if (slope <= 0) $fatal(1, "sram16x16_model: V_SL at %g V is not stable", v);
        return vssv_cap_ff * 1e-15 / slope * 1e9;
    endfunction

    // SAE to SO, as fitted from the read run at its own bit-line split
    function automatic real sense_delay_ns();
        return sae_to_so_ns;
    endfunction

    // a cell keeps its data while VDD - VSSV stays above the hold limit
    function automatic bit retains(input real supply, input real source_line);
        return supply - source_line > hold_limit_v;
    endfunction

    // source line

    real vssv_from, vssv_to, vssv_tau_ns;
    realtime vssv_since;

    function automatic real vssv();
        if (vssv_tau_ns <= 0) return vssv_to;
        return vssv_to + (vssv_from - vssv_to) * $exp(-($realtime - vssv_since) / vssv_tau_ns);
    endfunction

    function automatic bit source_line_low();
        return vssv() <= access_limit_v;
    endfunction

    initial begin
        load_params();
        v_sl = solve_vsl();
        sleep_current = array_sleep_current(v_sl);
        footer_on_leakage = footer_on_leakage_at();
        wake_ns = wake_time_ns(v_sl);
        sleep_tau_ns = sleep_time_constant_ns(v_sl);
        vssv_from = 0.0;
        vssv_to = 0.0;
        vssv_tau_ns = 0.0;
        vssv_since = 0;
        for (int word = 0; word < 16; word++) memory[word] = 'x;
        SO = 'x;
        loaded = 1;
    end

    always @(FOOT_EN) begin
        wait (loaded);
        vssv_from = vssv();
        vssv_since = $realtime;
        if (FOOT_EN === 1'b1) begin
            vssv_to = 0.0;
            vssv_tau_ns = v_sl > WAKE_LEVEL_V ? wake_ns / $ln(v_sl / WAKE_LEVEL_V)
                                              : vssv_cap_ff * 1e-15 / footer_on_g1 * 1e9;
        end else begin
            vssv_to = v_sl;
            vssv_tau_ns = sleep_tau_ns;
            if (!retains(vdd, v_sl))
                for (int word = 0; word < 16; word++) memory[word] = 'x;
        end
    end

    always @(VDD_OK)
        if (VDD_OK !== 1'b1) begin
            for (int word = 0; word < 16; word++) memory[word] = 'x;
            SO = 'x;
        end

    // precharge

    always @(PRE_N) PRE_N_FAR <= #(pre_far_ns) PRE_N;

    // access state

    int selected;
    realtime opened;
    real split;
    bit disturbed;

    function automatic int rows_high();
        return $countones(WL);
    endfunction

    function automatic int first_row();
        for (int word = 0; word < 16; word++)
            if (WL[word] === 1'b1) return word;
        return -1;
    endfunction

    task automatic spoil_rows();
        for (int word = 0; word < 16; word++)
            if (WL[word] !== 1'b0) memory[word] = 'x;
    endtask

    function automatic logic [15:0] write_data();
        logic [15:0] data;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            case ({WD[bit_index], WDB[bit_index]})
                2'b10: data[bit_index] = 1'b1;
                2'b01: data[bit_index] = 1'b0;
                default: data[bit_index] = 1'bx;
            endcase
        return data;
    endfunction

    initial begin
        selected = -1;
        split = 0.0;
        disturbed = 0;
    end

    // A row opens when precharge is off and one word line is high. Two rows at once,
    // a row under precharge, an unknown control or a raised source line spoil the rows.
    always @(WL or PRE_N or WE or VDD_OK) begin
        wait (loaded);
        if (selected >= 0 && (WL[selected] !== 1'b1 || PRE_N !== 1'b1)) begin
            if (PRE_N === 1'b1 || WL[selected] === 1'b1) split = split_now();
            close_row();
        end
        if (rows_high() > 1 || (WL !== '0 && PRE_N !== 1'b1) || $isunknown(WL)) begin
            spoil_rows();
            split = 0.0;
        end else if (selected < 0 && rows_high() == 1 && PRE_N === 1'b1) begin
            selected = first_row();
            opened = $realtime;
            disturbed = !source_line_low() || VDD_OK !== 1'b1;
        end
        if (selected >= 0 && $isunknown(WE)) disturbed = 1;
        if (PRE_N === 1'b0) split = 0.0;
    end

    // a write lasts while WE is high within the open row
    realtime write_opened;
    bit writing = 0;

    always @(WE or selected) begin
        if (selected >= 0 && WE === 1'b1 && !writing) begin
            writing = 1;
            write_opened = $realtime;
        end else if (writing && (WE !== 1'b1 || selected < 0)) begin
            finish_write();
        end
    end

    always @(WD or WDB)
        if (writing) disturbed = 1;

    int write_row = -1;

    task automatic finish_write();
        writing = 0;
        if (write_row < 0) return;
        if (disturbed || $realtime - write_opened < write_ns || !source_line_low())
            memory[write_row] = 'x;
        else
            memory[write_row] = write_data();
    endtask

    always @(selected) if (selected >= 0) write_row = selected;

    task automatic close_row();
        if (writing) finish_write();
        if (disturbed) memory[selected] = 'x;
        selected = -1;
    endtask

    function automatic real split_now();
        if (selected < 0) return split;
        return split_rate_v_per_ns * ($realtime - opened);
    endfunction

    // sensing: the split seen at SAE's rise decides each column
    int sensed_row = -1;

    always @(selected) if (selected >= 0) sensed_row = selected;

    always @(posedge SAE) begin
        real seen;
        logic [15:0] value;
        seen = selected >= 0 ? split_now() : split;
        if (sensed_row < 0 || seen < sense_threshold_v || disturbed || !source_line_low() || WE !== 1'b0)
            value = 'x;
        else
            value = memory[sensed_row];
        SO <= #(sense_delay_ns()) value;
    end
endmodule
