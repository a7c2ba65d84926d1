`timescale 1ns / 1ps

// d_cosim takes the top module's scalar ports in order, inputs first
module amprel_sequencer_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic en_range,
    input  logic wake_load,
    input  logic wake_cycles0,
    input  logic wake_cycles1,
    input  logic wake_cycles2,
    input  logic wake_cycles3,
    input  logic wake_cycles4,
    input  logic wake_cycles5,
    input  logic wake_cycles6,
    input  logic wake_cycles7,
    input  logic mask,
    output logic ldo_en,
    output logic stop_en,
    output logic ready
);

    amprel_sequencer sequencer (
        .clk, .rst_n, .en_range, .wake_load,
        .wake_cycles({wake_cycles7, wake_cycles6, wake_cycles5, wake_cycles4,
                      wake_cycles3, wake_cycles2, wake_cycles1, wake_cycles0}),
        .mask, .ldo_en, .stop_en, .ready
    );

    // the bench looks for this line, because ngspice goes on without a model that Icarus failed to load
    initial $display("amprel_sequencer_cosim running");

endmodule
