// Routed netlist of the start-up logic under the RTL's name, for tb/agola_startup_tb.sv.
// The testbench reads the held counts inside its DUT, so we rebuild them from the netlist's nets.

`timescale 1ns / 1ps

module agola_startup (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       ro_n,
    input  wire       ro_p,
    output wire       ro_en,
    output wire [1:0] nbl_code,
    output wire [1:0] bst_code,
    output wire       ready
);

    agola_startup_routed gates (
        .clk(clk), .rst_n(rst_n), .ro_n(ro_n), .ro_p(ro_p),
        .ro_en(ro_en), .nbl_code(nbl_code), .bst_code(bst_code), .ready(ready)
    );

    wire [6:0] held_n = {gates.\held_n[6] , gates.\held_n[5] , gates.\held_n[4] , gates.\held_n[3] ,
                         gates.\held_n[2] , gates.\held_n[1] , gates.\held_n[0] };
    wire [6:0] held_p = {gates.\held_p[6] , gates.\held_p[5] , gates.\held_p[4] , gates.\held_p[3] ,
                         gates.\held_p[2] , gates.\held_p[1] , gates.\held_p[0] };

endmodule
