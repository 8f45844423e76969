// Access rules of the real-number model: each case prints its name and whether SO came
// out as expected. Run by tests/test_model.py with a parameter file it writes.
`timescale 1ns / 1ps

`ifndef MODEL_PARAMS
`define MODEL_PARAMS "params.txt"
`endif

module model_access_tb;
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
    realtime     pre_rise;

    sram16x16_model #(.PARAMS(`MODEL_PARAMS)) dut (
        .VDD_OK(vdd_ok), .WL(wl), .PRE_N(pre_n), .WE(we), .WD(wd), .WDB(wdb),
        .SAE(sae), .FOOT_EN(foot_en), .SO(so), .PRE_N_FAR(pre_n_far)
    );

    // one slot; the word line stays high for line_ns, SAE rises sae_ns after it opens
    task automatic slot(input logic [15:0] rows, input bit write, input logic [15:0] data,
                        input real line_ns, input real sae_ns);
        pre_n = 1'b0;
        wd = write ? data : '0;
        wdb = write ? ~data : '0;
        #5 pre_n = 1'b1;
        pre_rise = $realtime;
        wait (pre_n_far === 1'b1);
        wl = rows;
        we = write;
        fork
            begin
                #(line_ns) wl = '0;
                we = 1'b0;
            end
            if (!write) begin
                #(sae_ns) sae = 1'b1;
                #(20.0 - sae_ns) sae = 1'b0;
            end
        join
        #(10.0 - line_ns);
    endtask

    task automatic report(input string name, input logic [15:0] expected);
        $display("case %s %s", name, so === expected ? "right" : "wrong");
    endtask

    initial begin
        wait (dut.loaded);

        slot(16'h0001, 1, 16'h1234, 4.5, 0);
        slot(16'h0001, 0, '0, 4.5, 5.0);
        report("write_read", 16'h1234);
        $display("case pre_far %s", pre_n_far === 1'b1 && dut.pre_far_ns > 0 ? "right" : "wrong");

        // a write shorter than the write time leaves the word unknown
        slot(16'h0002, 1, 16'hBEEF, 0.5 * dut.write_ns, 0);
        slot(16'h0002, 0, '0, 4.5, 5.0);
        report("short_write", 'x);

        // SAE with the word line, before the split has grown
        slot(16'h0001, 0, '0, 4.5, 0.1 * dut.sense_threshold_v / dut.split_rate_v_per_ns);
        report("early_sae", 'x);

        // two word lines at once spoil both words
        slot(16'h0001, 0, '0, 4.5, 5.0);
        slot(16'h0011, 0, '0, 4.5, 5.0);
        report("two_rows", 'x);
        slot(16'h0001, 0, '0, 4.5, 5.0);
        report("two_rows_after", 'x);

        // a word line under precharge spoils its word
        slot(16'h0004, 1, 16'hA5A5, 4.5, 0);
        pre_n = 1'b0;
        #1 wl = 16'h0004;
        #1 wl = '0;
        slot(16'h0004, 0, '0, 4.5, 5.0);
        report("row_under_precharge", 'x);

        // an access while asleep, with VSSV raised, reads unknown
        slot(16'h0008, 1, 16'h0F0F, 4.5, 0);
        foot_en = 1'b0;
        #(5.0 * dut.sleep_tau_ns);
        slot(16'h0008, 0, '0, 4.5, 5.0);
        report("read_while_raised", 'x);

        // the same word written again after the wake time reads back
        foot_en = 1'b1;
        #(dut.wake_ns + 20.0);
        slot(16'h0008, 1, 16'h0F0F, 4.5, 0);
        slot(16'h0008, 0, '0, 4.5, 5.0);
        report("read_after_wake", 16'h0F0F);
        $finish;
    end
endmodule
