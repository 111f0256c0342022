`timescale 1ns / 1ps

module satin_bench_sequencer (
    input  logic        reset_n,
    input  logic        start_exposure,
    input  logic        start_readout,
    input  logic        hold_awake,
    input  logic [7:0]  frame_cycles,
    output logic [22:0] controls
);

    // 50 MHz clock kept inside the cosimulation, so the analog solver sees only control edges
    logic clock = 1'b0;
    always #10 clock = ~clock;

    logic sleep, kick, reset, bus_reset, output_enable, sample, busy;
    logic [7:0] store, read;

    satin_sequencer sequencer (
        .clock(clock), .reset_n(reset_n),
        .start_exposure(start_exposure), .start_readout(start_readout), .frame_cycles(frame_cycles),
        .sleep(sleep), .kick(kick), .reset(reset), .store(store), .read(read),
        .bus_reset(bus_reset), .output_enable(output_enable), .sample(sample), .busy(busy)
    );

    // hold_awake keeps the bias up ahead of an exposure, for a settled-pedestal reference
    assign controls = {sleep & ~hold_awake, kick & ~hold_awake, reset, store, read,
                       bus_reset, output_enable, sample, busy};

endmodule
