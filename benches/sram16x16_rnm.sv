// sram16x16 with the controller and the array's real-number model, joined as in spice/sram16x16.spice
`timescale 1ns / 1ps

// Icarus 13 passes a string parameter down only as a literal, so the model's
// parameter file comes in as a macro
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "build/model/params_tt.txt"
`endif

module sram16x16_rnm (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        SLEEP,
    input  logic        CEN,
    input  logic        WEN,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        VDD_OK,
    output logic [15:0] Q,
    output logic        RDY
);

  logic [15:0] WL, WD, WDB, SO;
  logic        PRE_N, PRE_N_FAR, WE, SAE, FOOT_EN;

  sram_ctrl ctrl (
      .CLK, .RST_N, .SLEEP, .CEN, .WEN, .A, .D, .SO, .PRE_N_FAR,
      .Q, .RDY, .WL, .PRE_N, .WE, .WD, .WDB, .SAE, .FOOT_EN
  );

  sram16x16_model #(.PARAMS(`MODEL_PARAMS)) array (
      .VDD_OK, .WL, .PRE_N, .WE, .WD, .WDB, .SAE, .FOOT_EN, .SO, .PRE_N_FAR
  );

endmodule
