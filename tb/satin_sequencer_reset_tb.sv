`timescale 1ns / 1ps

module satin_sequencer_reset_tb;

    localparam int OUTPUT_BITS = 23;

    logic clock = 1'b0;
    logic reset_n = 1'b1;
    logic start_exposure = 1'b0;
    logic start_readout = 1'b0;
    logic [7:0] frame_cycles = 8'd100;
    logic sleep, kick, reset, bus_reset, output_enable, sample, busy;
    logic [7:0] store, read;
    logic [OUTPUT_BITS-1:0] outputs;

    satin_sequencer sequencer (
        .clock(clock), .reset_n(reset_n),
        .start_exposure(start_exposure), .start_readout(start_readout), .frame_cycles(frame_cycles),
        .sleep(sleep), .kick(kick), .reset(reset), .store(store), .read(read),
        .bus_reset(bus_reset), .output_enable(output_enable), .sample(sample), .busy(busy)
    );

    assign outputs = {sleep, kick, reset, store, read, bus_reset, output_enable, sample, busy};

    always #10 clock = ~clock;

    function automatic string bit_name(input int index);
        if (index == 22) return "sleep";
        if (index == 21) return "kick";
        if (index == 20) return "reset";
        if (index >= 12) return $sformatf("store[%0d]", index - 12);
        if (index >= 4) return $sformatf("read[%0d]", index - 4);
        if (index == 3) return "bus_reset";
        if (index == 2) return "output_enable";
        if (index == 1) return "sample";
        return "busy";
    endfunction

    // each output bit counts once, at the first edge that finds it unknown
    int unknown_outputs = 0;
    bit [OUTPUT_BITS-1:0] found = '0;
    bit checking = 1'b0;

    always @(clock) begin
        if (checking)
            for (int index = 0; index < OUTPUT_BITS; index++)
                if (!found[index] && outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                    found[index] = 1'b1;
                    unknown_outputs++;
                    $display("UNKNOWN at %0d ns: %s is %b", $time, bit_name(index), outputs[index]);
                end
    end

    // reset_n falls between edges, so that the flip-flops see a clean negative edge
    initial begin
        #3 reset_n = 1'b0;
        @(posedge clock);
        checking = 1'b1;
        repeat (5) @(negedge clock);
        reset_n = 1'b1;
        repeat (5) @(negedge clock);

        start_exposure = 1'b1;
        repeat (2) @(negedge clock);
        start_exposure = 1'b0;
        repeat (1100) @(negedge clock);

        start_readout = 1'b1;
        repeat (2) @(negedge clock);
        start_readout = 1'b0;
        repeat (500) @(negedge clock);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
