// Start-up calibration of the AGOLA assist codes.
// After reset we run both monitor rings for a 16-cycle window and count their rising
// edges with saturating counters clocked by the rings themselves. The rings stop when
// RO_EN falls, so after two more cycles the counts are static and the clock domain takes
// them without a synchroniser. The count pair then picks NBL_CODE and BST_CODE from the
// code table, and READY rises 22 cycles after reset release.

`timescale 1ns / 1ps

`ifndef AGOLA_CODE_TABLE
`define AGOLA_CODE_TABLE "rtl/code_table.txt"
`endif

module agola_startup #(
    parameter string TABLE = `AGOLA_CODE_TABLE
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ro_n,
    input  logic       ro_p,
    output logic       ro_en,
    output logic [1:0] nbl_code,
    output logic [1:0] bst_code,
    output logic       ready
);

    localparam int WINDOW = 16;
    localparam int SETTLE = 2;
    localparam int SAMPLE = WINDOW + SETTLE;
    localparam int DONE = SAMPLE + 1;

    localparam int SKEW_EDGES = 4;
    localparam int SPEED_EDGES = 4;
    localparam int SKEW_AT = 0;
    localparam int SPEED_AT = 4;
    localparam int GRID_AT = 8;

    // reset synchroniser
    logic [1:0] reset_sync;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // sequence
    logic [4:0] step;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) step <= '0;
        else if (step != 5'(DONE + 1)) step <= step + 5'd1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) ro_en <= 1'b0;
        else if (step == 5'd0) ro_en <= 1'b1;
        else if (step == 5'(WINDOW)) ro_en <= 1'b0;

    // ring counters, one in each ring's own clock domain
    // Reset release is safe here because RO_EN is low then, so neither ring is running.
    logic [6:0] count_n, count_p;

    always_ff @(posedge ro_n or negedge reset_n)
        if (!reset_n) count_n <= '0;
        else if (count_n != '1) count_n <= count_n + 7'd1;

    always_ff @(posedge ro_p or negedge reset_n)
        if (!reset_n) count_p <= '0;
        else if (count_p != '1) count_p <= count_p + 7'd1;

    // sample after the rings have stopped
    // The samples are kept whatever the table holds, so that the calibration's flops and their
    // timing do not depend on the generated table. One that gives every count pair the same word,
    // as the margin model's does today, would otherwise let synthesis remove the counters.
    (* keep *) logic [6:0] held_n, held_p;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            held_n <= '0;
            held_p <= '0;
        end else if (step == 5'(SAMPLE)) begin
            held_n <= count_n;
            held_p <= count_p;
        end

    // code table
    logic [7:0] table_rom [0:63];

    initial $readmemh(TABLE, table_rom);

    logic [2:0] skew, speed;
    logic [7:0] sum;
    logic [5:0] entry;

    always_comb begin
        sum = {1'b0, held_n} + {1'b0, held_p};
        skew = '0;
        speed = '0;
        for (int i = 0; i < SKEW_EDGES; i++)
            if ({2'b00, held_n, 7'b0} >= 16'(table_rom[SKEW_AT + i]) * 16'(held_p)) skew = skew + 3'd1;
        for (int i = 0; i < SPEED_EDGES; i++)
            if (sum >= table_rom[SPEED_AT + i]) speed = speed + 3'd1;
        entry = 6'(GRID_AT) + 6'(skew) * 6'd5 + 6'(speed);
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            nbl_code <= 2'b00;
            bst_code <= 2'b00;
            ready <= 1'b0;
        end else if (step == 5'(DONE)) begin
            nbl_code <= table_rom[entry][5:4];
            bst_code <= table_rom[entry][1:0];
            ready <= 1'b1;
        end

endmodule
