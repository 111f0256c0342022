`timescale 1ns / 1ps

module satin_controls_record;

    logic clock = 1'b0;
    logic reset_n = 1'b0;
    logic start_exposure = 1'b0;
    logic start_readout = 1'b0;
    logic [7:0] frame_cycles;
    logic sleep, kick, reset, bus_reset, output_enable, sample, busy;
    logic [7:0] store, read;

    satin_sequencer sequencer (
        .clock(clock), .reset_n(reset_n),
        .start_exposure(start_exposure), .start_readout(start_readout), .frame_cycles(frame_cycles),
        .sleep(sleep), .kick(kick), .reset(reset), .store(store), .read(read),
        .bus_reset(bus_reset), .output_enable(output_enable), .sample(sample), .busy(busy)
    );

    // rising edges at 5 ns + 20 k ns, as the cosimulation clock file has them
    initial begin
        #5;
        forever begin
            clock = 1'b1;
            #10;
            clock = 1'b0;
            #10;
        end
    end

    // start pulses: +exposureK=NS and +readoutK=NS, K from 1, 40 ns wide as in the decks
    integer frames, stop;
    initial begin
        if (!$value$plusargs("frame_cycles=%d", frames) || !$value$plusargs("stop=%d", stop)) begin
            $display("error: +frame_cycles and +stop are needed");
            $finish;
        end
        frame_cycles = frames[7:0];
        #101 reset_n = 1'b1;
    end

    integer exposure_at [1:8];
    integer readout_at [1:8];
    integer at;
    initial begin
        for (int k = 1; k <= 8; k++) begin
            at = -100;
            void'($value$plusargs($sformatf("exposure%0d=%%d", k), at));
            exposure_at[k] = at;
            at = -100;
            void'($value$plusargs($sformatf("readout%0d=%%d", k), at));
            readout_at[k] = at;
        end
        forever begin
            #1;
            for (int k = 1; k <= 8; k++) begin
                if ($time == exposure_at[k] + 1) start_exposure = 1'b1;
                if ($time == exposure_at[k] + 41) start_exposure = 1'b0;
                if ($time == readout_at[k] + 1) start_readout = 1'b1;
                if ($time == readout_at[k] + 41) start_readout = 1'b0;
            end
        end
    end

    // one line a control change: time, name, level
    initial begin
        $timeformat(-9, 3, "", 0);
        $monitor("%0t %b %b %b %b %b %b %b %b", $time, sleep, kick, reset, store, read, bus_reset, output_enable, sample);
        #(stop) $finish;
    end

endmodule
