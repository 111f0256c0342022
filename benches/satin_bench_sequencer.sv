// the Icarus shim of d_cosim takes one time unit as the rollback it tolerates
// when ngspice rejects a step, so the unit is 10 ns and decks keep tmax at 10 ns or less
`timescale 10ns / 10ns

module satin_bench_sequencer (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        start_exposure,
    input  logic        start_readout,
    input  logic        hold_awake,
    input  logic [7:0]  frame_cycles,
    output logic [22:0] controls
);

    logic sleep, kick, reset, bus_reset, output_enable, sample, busy;
    logic [7:0] store, read;

    satin_sequencer sequencer (
        .clock(clock), .reset_n(reset_n),
        .start_exposure(start_exposure), .start_readout(start_readout), .frame_cycles(frame_cycles),
        .sleep(sleep), .kick(kick), .reset(reset), .store(store), .read(read),
        .bus_reset(bus_reset), .output_enable(output_enable), .sample(sample), .busy(busy)
    );

    // hold_awake keeps the bias up ahead of an exposure, for a settled-pedestal reference
    // sleep, reset and bus_reset leave inverted and the fixture turns them back with sg13g2_inv_1,
    // because d_cosim holds every output at 0 until the sequencer runs, and the operating
    // point must then be the asleep state
    assign controls = {~(sleep & ~hold_awake), kick & ~hold_awake, ~reset, store, read,
                       ~bus_reset, output_enable, sample, busy};

endmodule
