`timescale 1ns / 1ps

module satin_sequencer_tb;

    localparam int WAKE_CYCLES = 150;
    localparam int KICK_CYCLES = 100;
    localparam int PRECHARGE_CYCLES = 9;
    localparam int BUS_RESET_CYCLES = 15;
    localparam int READ_CYCLES = 20;
    localparam int SETTLE_CYCLES = 15;
    localparam int SLOTS = 8;
    localparam int LONGEST = 4096;

    typedef struct packed {
        logic       sleep;
        logic       kick;
        logic       reset;
        logic [7:0] store;
        logic [7:0] read;
        logic       bus_reset;
        logic       output_enable;
        logic       sample;
        logic       busy;
    } controls_t;

    logic clock = 1'b0;
    logic reset_n = 1'b1;
    logic start_exposure = 1'b0;
    logic start_readout = 1'b0;
    logic [7:0] frame_cycles = 8'd0;
    logic sleep, kick, reset, bus_reset, output_enable, sample, busy;
    logic [7:0] store, read;
    controls_t observed;

    satin_sequencer sequencer (
        .clock(clock), .reset_n(reset_n),
        .start_exposure(start_exposure), .start_readout(start_readout), .frame_cycles(frame_cycles),
        .sleep(sleep), .kick(kick), .reset(reset), .store(store), .read(read),
        .bus_reset(bus_reset), .output_enable(output_enable), .sample(sample), .busy(busy)
    );

    assign observed = {sleep, kick, reset, store, read, bus_reset, output_enable, sample, busy};

    always #10 clock = ~clock;

    // failure count, each check once a case
    int failures = 0;
    int case_failures = 0;
    int case_cycles = 0;
    string case_name = "";
    string reported [$];

    task automatic end_case;
        if (case_name != "")
            $display("checked %s: %0d cycles, %0d checks failed", case_name, case_cycles, case_failures);
    endtask

    task automatic begin_case(input string name);
        end_case();
        case_name = name;
        case_failures = 0;
        case_cycles = 0;
        reported.delete();
    endtask

    task automatic fail(input string check, input string message);
        foreach (reported[i])
            if (reported[i] == check)
                return;
        reported.push_back(check);
        failures++;
        case_failures++;
        $display("FAIL at %0d ns, %s: %s (%s)", $time, check, message, case_name);
    endtask

    // expected timeline, one entry a clock period
    controls_t asleep, awake;
    controls_t timeline [0:LONGEST-1];
    string phase_of [0:LONGEST-1];
    int length = 0;
    int position = 0;
    bit active = 1'b0;

    initial begin
        asleep = '0;
        asleep.sleep = 1'b1;
        asleep.reset = 1'b1;
        asleep.bus_reset = 1'b1;
        awake = '0;
        awake.reset = 1'b1;
        awake.bus_reset = 1'b1;
        awake.busy = 1'b1;
    end

    task automatic add(input int cycles, input string phase, input controls_t levels);
        repeat (cycles) begin
            timeline[length] = levels;
            phase_of[length] = phase;
            length++;
        end
    endtask

    task automatic plan_exposure(input int frames);
        controls_t levels;
        int integrate;
        integrate = (frames == 0) ? 1 : frames;
        length = 0;

        levels = awake;
        levels.kick = 1'b1;
        add(KICK_CYCLES, "wake, kick", levels);
        levels = awake;
        add(WAKE_CYCLES - KICK_CYCLES - PRECHARGE_CYCLES, "wake", levels);

        for (int frame = 1; frame <= SLOTS; frame++) begin
            if (frame > 1) begin
                levels = awake;
                add(1, $sformatf("reset close before frame %0d", frame), levels);
            end
            levels = awake;
            levels.store = 8'd1 << (frame - 1);
            add(PRECHARGE_CYCLES, $sformatf("precharge slot %0d", frame), levels);
            levels.reset = 1'b0;
            add(integrate, $sformatf("integrate frame %0d", frame), levels);
            levels.store = 8'd0;
            add(1, $sformatf("store open after frame %0d", frame), levels);
        end

        levels = awake;
        add(SETTLE_CYCLES, "settle", levels);
    endtask

    task automatic plan_readout;
        controls_t levels;
        length = 0;

        levels = awake;
        levels.kick = 1'b1;
        add(KICK_CYCLES, "wake, kick", levels);
        levels = awake;
        add(WAKE_CYCLES - KICK_CYCLES, "wake", levels);

        for (int slot = 1; slot <= SLOTS; slot++) begin
            levels = awake;
            levels.output_enable = 1'b1;
            add(BUS_RESET_CYCLES, $sformatf("bus reset before read %0d", slot), levels);
            levels.bus_reset = 1'b0;
            add(1, $sformatf("gap before read %0d", slot), levels);
            levels.read = 8'd1 << (slot - 1);
            add(READ_CYCLES - 1, $sformatf("read %0d", slot), levels);
            levels.sample = 1'b1;
            add(1, $sformatf("read %0d, sample", slot), levels);
            levels.read = 8'd0;
            levels.sample = 1'b0;
            add(1, $sformatf("read open after read %0d", slot), levels);
        end

        levels = awake;
        add(SETTLE_CYCLES, "settle", levels);
    endtask

    // comparison with the timeline
    task automatic compare_bit(input string control, input logic expected, input logic actual, input string phase);
        if (actual !== expected)
            fail(control, $sformatf("expected %b, got %b in %s", expected, actual, phase));
    endtask

    task automatic compare_slots(input string control, input logic [7:0] expected, input logic [7:0] actual,
                                 input string phase);
        if (actual !== expected)
            fail(control, $sformatf("expected %b, got %b in %s", expected, actual, phase));
    endtask

    task automatic compare(input controls_t expected, input string phase);
        compare_bit("sleep", expected.sleep, observed.sleep, phase);
        compare_bit("kick", expected.kick, observed.kick, phase);
        compare_bit("reset", expected.reset, observed.reset, phase);
        compare_slots("store", expected.store, observed.store, phase);
        compare_slots("read", expected.read, observed.read, phase);
        compare_bit("bus_reset", expected.bus_reset, observed.bus_reset, phase);
        compare_bit("output_enable", expected.output_enable, observed.output_enable, phase);
        compare_bit("sample", expected.sample, observed.sample, phase);
        compare_bit("busy", expected.busy, observed.busy, phase);
    endtask

    // break before make, from the outputs alone
    controls_t previous;
    bit reset_seen = 1'b0;

    task automatic check_handover;
        if ($countones(observed.store) > 1)
            fail("one store", $sformatf("store %b", observed.store));
        if ($countones(observed.read) > 1)
            fail("one read", $sformatf("read %b", observed.read));
        if (observed.store != 8'd0 && observed.read != 8'd0)
            fail("store and read apart", $sformatf("store %b with read %b", observed.store, observed.read));
        if (observed.read != 8'd0 && observed.bus_reset)
            fail("read and bus_reset apart", $sformatf("read %b with bus_reset closed", observed.read));
        if (observed.sleep && (observed.store != 8'd0 || observed.read != 8'd0))
            fail("sleep with switches open", $sformatf("store %b, read %b", observed.store, observed.read));

        // an asserted reset_n opens every switch at once and is exempt
        if (reset_seen)
            return;
        if (previous.store != 8'd0 && observed.store != 8'd0 && previous.store != observed.store)
            fail("store to store gap", $sformatf("store %b after %b", observed.store, previous.store));
        if (previous.read != 8'd0 && observed.read != 8'd0 && previous.read != observed.read)
            fail("read to read gap", $sformatf("read %b after %b", observed.read, previous.read));
        if (!previous.reset && observed.reset && (previous.store != 8'd0 || observed.store != 8'd0))
            fail("store open before reset closes",
                 $sformatf("reset closed with store %b, a cycle before %b", observed.store, previous.store));
        if (previous.read == 8'd0 && observed.read != 8'd0 && previous.bus_reset)
            fail("bus_reset open before read closes", $sformatf("read %b closed as bus_reset opened", observed.read));
        if (!previous.bus_reset && observed.bus_reset && previous.read != 8'd0)
            fail("read open before bus_reset closes", $sformatf("bus_reset closed as read %b opened", previous.read));
        if (!previous.sleep && observed.sleep && (previous.store != 8'd0 || previous.read != 8'd0))
            fail("sleep after switches open",
                 $sformatf("sleep asserted as store %b, read %b opened", previous.store, previous.read));
    endtask

    // scoreboard: the outputs of each period are compared at the rising edge that ends it,
    // then the expectation moves on to the next period
    bit checking = 1'b0;

    always @(posedge clock) begin
        if (checking) begin
            if (active)
                compare(timeline[position], phase_of[position]);
            else
                compare(asleep, "asleep");
            check_handover();
            case_cycles++;
        end
        previous = observed;
        reset_seen = 1'b0;

        if (!reset_n)
            active = 1'b0;
        else if (active) begin
            position++;
            if (position == length)
                active = 1'b0;
        end else if (start_exposure) begin
            plan_exposure(frame_cycles);
            position = 0;
            active = 1'b1;
        end else if (start_readout) begin
            plan_readout();
            position = 0;
            active = 1'b1;
        end
    end

    always @(negedge reset_n) begin
        active = 1'b0;
        reset_seen = 1'b1;
        #1;
        if (checking)
            compare(asleep, "1 ns after reset_n asserted");
    end

    // stimulus, changed on falling edges only
    task automatic idle(input int cycles);
        repeat (cycles) @(negedge clock);
    endtask

    task automatic press(input logic exposure, input logic readout, input int cycles);
        @(negedge clock);
        start_exposure = exposure;
        start_readout = readout;
        idle(cycles);
        start_exposure = 1'b0;
        start_readout = 1'b0;
    endtask

    task automatic finish_sequence;
        while (active)
            @(negedge clock);
        idle(5);
    endtask

    task automatic expose(input int frames);
        frame_cycles = frames;
        begin_case($sformatf("exposure, frame_cycles %0d", frames));
        press(1'b1, 1'b0, 2);
        finish_sequence();
    endtask

    task automatic read_out(input int frames);
        begin_case($sformatf("readout after an exposure with frame_cycles %0d", frames));
        press(1'b0, 1'b1, 2);
        finish_sequence();
    endtask

    // both starts for one period at the first period of every phase and at the last busy period
    task automatic press_while_busy;
        logic pressed;
        while (active) begin
            pressed = (position == length - 1) || (position > 0 && phase_of[position] != phase_of[position - 1]);
            start_exposure = pressed;
            start_readout = pressed;
            @(negedge clock);
        end
        start_exposure = 1'b0;
        start_readout = 1'b0;
        idle(5);
    endtask

    // reset_n asserted mid-period, cycles into the named phase of the running sequence
    task automatic reset_during(input string phase, input int cycles);
        while (phase_of[position] != phase) begin
            if (!active) begin
                $display("error: phase %s never reached", phase);
                $fatal(1);
            end
            @(negedge clock);
        end
        idle(cycles);
        begin_case($sformatf("reset_n asserted %0d cycles into %s", cycles, phase));
        reset_n = 1'b0;
        idle(3);
        reset_n = 1'b1;
        idle(5);
    endtask

    int frame_lengths [5] = '{0, 1, 50, 100, 255};

    initial begin
        #5;
        reset_n = 1'b0;
        checking = 1'b1;
        begin_case("power-on reset");
        idle(4);
        reset_n = 1'b1;
        idle(5);

        foreach (frame_lengths[i]) begin
            expose(frame_lengths[i]);
            read_out(frame_lengths[i]);
        end

        // starts ignored while busy
        frame_cycles = 8'd50;
        begin_case("starts pressed through an exposure, frame_cycles 50");
        press(1'b1, 1'b0, 1);
        press_while_busy();
        begin_case("starts pressed through a readout");
        press(1'b0, 1'b1, 1);
        press_while_busy();

        // start_exposure wins over start_readout
        begin_case("start_exposure and start_readout together");
        press(1'b1, 1'b1, 1);
        finish_sequence();
        read_out(50);

        // reset_n in a running sequence, then whole sequences again
        frame_cycles = 8'd100;
        begin_case("exposure, frame_cycles 100, until reset_n");
        press(1'b1, 1'b0, 2);
        reset_during("wake, kick", 20);
        begin_case("exposure, frame_cycles 100, until reset_n");
        press(1'b1, 1'b0, 2);
        reset_during("precharge slot 4", 4);
        begin_case("exposure, frame_cycles 100, until reset_n");
        press(1'b1, 1'b0, 2);
        reset_during("integrate frame 3", 40);
        expose(50);
        begin_case("readout, until reset_n");
        press(1'b0, 1'b1, 2);
        reset_during("bus reset before read 2", 7);
        begin_case("readout, until reset_n");
        press(1'b0, 1'b1, 2);
        reset_during("read 5", 10);
        begin_case("readout, until reset_n");
        press(1'b0, 1'b1, 2);
        reset_during("settle", 5);
        read_out(50);
        expose(1);
        read_out(1);

        end_case();
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #20ms;
        $display("error: time-out at %0d ns", $time);
        $fatal(1);
    end

endmodule
