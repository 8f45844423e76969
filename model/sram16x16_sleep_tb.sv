// Sleep scenario of the real-number model: write a checkerboard, read it, sleep until
// VSSV settles at V_SL, wake, and read it back. Prints the model's figures.
`timescale 1ns / 1ps

// The file is given as a macro, because Icarus does not bind a parameter of the bench
// to the model's string parameter.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "build/model/params_tt.txt"
`endif

module sram16x16_sleep_tb;
    logic        vdd_ok = 1'b1;
    logic [15:0] wl = '0;
    logic        pre_n = 1'b0;
    logic        we = 1'b0;
    logic [15:0] wd = '0;
    logic [15:0] wdb = '0;
    logic        sae = 1'b0;
    logic        foot_en = 1'b1;
    logic [15:0] so;
    logic        pre_n_far;

    int errors = 0;
    int unknown = 0;

    sram16x16_model #(.PARAMS(`MODEL_PARAMS)) dut (
        .VDD_OK(vdd_ok), .WL(wl), .PRE_N(pre_n), .WE(we), .WD(wd), .WDB(wdb),
        .SAE(sae), .FOOT_EN(foot_en), .SO(so), .PRE_N_FAR(pre_n_far)
    );

    function automatic logic [15:0] checkerboard(input int word);
        return word % 2 == 0 ? 16'h5555 : 16'hAAAA;
    endfunction

    // one 20 ns slot: precharge, word line, sense enable, output latch
    task automatic slot(input int word, input bit write, input logic [15:0] data);
        pre_n = 1'b0;
        wd = write ? data : '0;
        wdb = write ? ~data : '0;
        #5 pre_n = 1'b1;
        wait (pre_n_far === 1'b1);
        wl[word] = 1'b1;
        we = write;
        #(5.0 - dut.pre_far_ns) wl = '0;
        we = 1'b0;
        #0.2 sae = !write;
        #9.8 sae = 1'b0;
    endtask

    task automatic check(input int word);
        logic [15:0] expected;
        slot(word, 0, '0);
        expected = checkerboard(word);
        for (int b = 0; b < 16; b++) begin
            if (so[b] !== expected[b]) errors++;
            if (so[b] === 1'bx) unknown++;
        end
    endtask

    real settled_v;

    initial begin
        wait (dut.loaded);
        for (int word = 0; word < 16; word++) slot(word, 1, checkerboard(word));
        for (int word = 0; word < 16; word++) check(word);
        $display("model_awake_errors = %0d", errors);

        // asleep for twenty time constants
        foot_en = 1'b0;
        #(20.0 * dut.sleep_tau_ns);
        settled_v = dut.vssv();
        $display("model_vsl_mv = %.9g", dut.v_sl * 1e3);
        $display("model_vssv_mv = %.9g", settled_v * 1e3);
        $display("model_sleep_na = %.9g", dut.sleep_current * 1e9);
        $display("model_footer_on_na = %.9g", dut.footer_on_leakage * 1e9);
        $display("model_sleep_tau_us = %.9g", dut.sleep_tau_ns * 1e-3);

        // wake, wait the wake time and two CLK periods, read back
        foot_en = 1'b1;
        #(dut.wake_ns + 20.0);
        $display("model_wake_ns = %.9g", dut.wake_ns);
        $display("model_vssv_after_wake_mv = %.9g", dut.vssv() * 1e3);
        for (int word = 0; word < 16; word++) check(word);
        $display("model_errors = %0d", errors);
        $display("model_unknown_bits = %0d", unknown);
        $finish;
    end
endmodule
