module satin_sequencer (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start_exposure,
    input  logic       start_readout,
    input  logic [7:0] frame_cycles,
    output logic       sleep,
    output logic       kick,
    output logic       reset,
    output logic [7:0] store,
    output logic [7:0] read,
    output logic       bus_reset,
    output logic       output_enable,
    output logic       sample,
    output logic       busy
);

    localparam int WAKE_CYCLES = 150;
    localparam int KICK_CYCLES = 100;
    localparam int PRECHARGE_CYCLES = 9;
    localparam int BUS_RESET_CYCLES = 15;
    localparam int READ_CYCLES = 20;
    localparam int SETTLE_CYCLES = 15;

    typedef enum logic [3:0] {
        ASLEEP,
        WAKE_EXPOSURE,
        INTEGRATE,
        STORE_OPEN,
        RESET_CLOSE,
        PRECHARGE,
        WAKE_READOUT,
        BUS_RESET,
        READ_GAP,
        READ,
        READ_OPEN,
        SETTLE
    } phase_t;

    phase_t phase, phase_next;
    logic [7:0] count, count_next;
    logic [2:0] slot, slot_next;
    logic [7:0] integrate_cycles;

    assign integrate_cycles = (frame_cycles == 8'd0) ? 8'd1 : frame_cycles;

    // phase sequence
    always_comb begin
        phase_next = phase;
        count_next = count + 8'd1;
        slot_next = slot;
        case (phase)
            ASLEEP: begin
                count_next = 8'd0;
                slot_next = 3'd0;
                if (start_exposure)
                    phase_next = WAKE_EXPOSURE;
                else if (start_readout)
                    phase_next = WAKE_READOUT;
            end
            WAKE_EXPOSURE:
                if (count == WAKE_CYCLES - 1) begin
                    phase_next = INTEGRATE;
                    count_next = 8'd0;
                end
            INTEGRATE:
                if (count == integrate_cycles - 8'd1) begin
                    phase_next = STORE_OPEN;
                    count_next = 8'd0;
                end
            STORE_OPEN: begin
                count_next = 8'd0;
                if (slot == 3'd7)
                    phase_next = SETTLE;
                else
                    phase_next = RESET_CLOSE;
            end
            RESET_CLOSE: begin
                phase_next = PRECHARGE;
                count_next = 8'd0;
                slot_next = slot + 3'd1;
            end
            PRECHARGE:
                if (count == PRECHARGE_CYCLES - 1) begin
                    phase_next = INTEGRATE;
                    count_next = 8'd0;
                end
            WAKE_READOUT:
                if (count == WAKE_CYCLES - 1) begin
                    phase_next = BUS_RESET;
                    count_next = 8'd0;
                end
            BUS_RESET:
                if (count == BUS_RESET_CYCLES - 1) begin
                    phase_next = READ_GAP;
                    count_next = 8'd0;
                end
            READ_GAP: begin
                phase_next = READ;
                count_next = 8'd0;
            end
            READ:
                if (count == READ_CYCLES - 1) begin
                    phase_next = READ_OPEN;
                    count_next = 8'd0;
                end
            READ_OPEN: begin
                count_next = 8'd0;
                if (slot == 3'd7)
                    phase_next = SETTLE;
                else begin
                    phase_next = BUS_RESET;
                    slot_next = slot + 3'd1;
                end
            end
            // reset and bus_reset close 15 cycles ahead of sleep, so that the OTA, the buffer and
            // the vref_bus follower have settled from the last frame or read before the bias goes off
            SETTLE:
                if (count == SETTLE_CYCLES - 1) begin
                    phase_next = ASLEEP;
                    count_next = 8'd0;
                    slot_next = 3'd0;
                end
            default: begin
                phase_next = ASLEEP;
                count_next = 8'd0;
                slot_next = 3'd0;
            end
        endcase
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            phase <= ASLEEP;
            count <= 8'd0;
            slot <= 3'd0;
        end else begin
            phase <= phase_next;
            count <= count_next;
            slot <= slot_next;
        end
    end

    // registered controls
    // Every output comes straight from a flip-flop, so the switches see no decode glitch.
    logic [7:0] slot_onehot;
    assign slot_onehot = 8'd1 << slot_next;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            sleep <= 1'b1;
            kick <= 1'b0;
            reset <= 1'b1;
            store <= 8'd0;
            read <= 8'd0;
            bus_reset <= 1'b1;
            output_enable <= 1'b0;
            sample <= 1'b0;
            busy <= 1'b0;
        end else begin
            sleep <= (phase_next == ASLEEP);
            kick <= (phase_next == WAKE_EXPOSURE || phase_next == WAKE_READOUT) && count_next < KICK_CYCLES;
            reset <= !(phase_next == INTEGRATE || phase_next == STORE_OPEN);
            store <= (phase_next == INTEGRATE || phase_next == PRECHARGE
                      || (phase_next == WAKE_EXPOSURE && count_next >= WAKE_CYCLES - PRECHARGE_CYCLES))
                     ? slot_onehot : 8'd0;
            read <= (phase_next == READ) ? slot_onehot : 8'd0;
            bus_reset <= !(phase_next == READ_GAP || phase_next == READ || phase_next == READ_OPEN);
            output_enable <= (phase_next == BUS_RESET || phase_next == READ_GAP
                              || phase_next == READ || phase_next == READ_OPEN);
            sample <= (phase_next == READ) && count_next == READ_CYCLES - 1;
            busy <= (phase_next != ASLEEP);
        end
    end

endmodule
