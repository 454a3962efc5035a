// ------------------------------------------------------------------------------
// sar_logic.sv    SAR search and power-down sequencer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp,
    output logic       smp,
    output logic       tsw,
    output logic       en,
    output logic       park,
    output logic       cen,
    output logic [7:0] d,
    output logic [7:0] data,
    output logic       valid
);

    // ------------------------------------------------------------------------
    // Sequencer states
    // ------------------------------------------------------------------------

    typedef enum logic [3:0] {
        SAMPLE0   = 4'd0,
        SAMPLE1   = 4'd1,
        BIT7      = 4'd2,
        BIT6      = 4'd3,
        BIT5      = 4'd4,
        BIT4      = 4'd5,
        BIT3      = 4'd6,
        BIT2      = 4'd7,
        BIT1      = 4'd8,
        BIT0      = 4'd9,
        POWERDOWN = 4'd15
    } state_t;

    state_t     state;
    state_t     next_state;
    logic [7:0] code;
    logic [7:0] next_code;
    logic [7:0] trial;
    logic       hold_top;
    logic       release_top;
    logic       compare;
    logic       parked;
    logic       park_late;
    logic       deciding;
    logic       entering;

    // Next state
    // pd is sampled on every edge, so the first edge with pd low leaves
    // power-down and starts sampling, and a conversion that pd interrupts
    // is abandoned.
    always_comb begin
        if (pd)
            next_state = POWERDOWN;
        else if (state == POWERDOWN || state == BIT0)
            next_state = SAMPLE0;
        else
            next_state = state_t'(state + 4'd1);
    end

    // Trial bit of each decision cycle
    always_comb begin
        case (state)
            BIT7:    trial = 8'b1000_0000;
            BIT6:    trial = 8'b0100_0000;
            BIT5:    trial = 8'b0010_0000;
            BIT4:    trial = 8'b0001_0000;
            BIT3:    trial = 8'b0000_1000;
            BIT2:    trial = 8'b0000_0100;
            BIT1:    trial = 8'b0000_0010;
            BIT0:    trial = 8'b0000_0001;
            default: trial = 8'b0000_0000;
        endcase
    end

    // Search
    // cmp high means the top plate sits above vcm, so the trial bit is too large.
    always_comb begin
        if (state == SAMPLE1)
            next_code = 8'b1000_0000;
        else if (trial != 8'd0)
            next_code = (cmp ? code & ~trial : code) | (trial >> 1);
        else
            next_code = code;
    end

    assign deciding = (next_state >= BIT7) && (next_state <= BIT0);
    assign entering = (next_state == POWERDOWN) && (state != POWERDOWN);

    // ------------------------------------------------------------------------
    // Rising-edge registers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= POWERDOWN;
            code     <= 8'd0;
            data     <= 8'd0;
            valid    <= 1'b0;
            smp      <= 1'b0;
            hold_top <= 1'b1;
            en       <= 1'b0;
            parked   <= 1'b1;
            d        <= 8'd0;
        end else begin
            state <= next_state;
            code  <= next_code;

            // Output transfer
            // The bit-0 edge loads the finished code itself, so the first
            // conversion after release or reset is output without waiting
            // for a flag that the same edge would set. pd on that edge
            // abandons the conversion like any other.
            valid <= (state == BIT0) && !pd;
            if (state == BIT0 && !pd)
                data <= next_code;

            // Analog controls
            // The edge that enters power-down drives the plates to 0111 1111
            // while the top-plate switch closes, and park follows half a cycle
            // later. Each step then moves the top plate by at most VREF/2 from
            // vcm, where parking at once from a large code took it to about
            // vcm - vin, below ground.
            smp      <= (next_state == SAMPLE0) || (next_state == SAMPLE1);
            hold_top <= (next_state == SAMPLE0) || (next_state == SAMPLE1) || (next_state == POWERDOWN);
            en       <= deciding || entering;
            parked   <= (next_state == POWERDOWN);
            d        <= deciding ? next_code : entering ? 8'b0111_1111 : 8'd0;
        end
    end

    // ------------------------------------------------------------------------
    // Falling-edge registers
    // ------------------------------------------------------------------------

    // The top-plate switch opens on the falling edge of cycle 1, half a
    // cycle before the input switch, which makes that edge the sampling
    // instant. The comparator clock runs from the same edge to the falling
    // edge of the bit-0 decision, and its enable changes only while clk is
    // low, so the gate in sar_powerdown needs no latch.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_top <= 1'b0;
            compare     <= 1'b0;
            park_late   <= 1'b1;
        end else begin
            release_top <= (state == SAMPLE1) && !pd;
            compare     <= (state >= SAMPLE1) && (state <= BIT1) && !pd;
            park_late   <= parked;
        end
    end

    // ------------------------------------------------------------------------
    // Power-down entry and release
    // ------------------------------------------------------------------------

    // The edge that enters power-down closes the top-plate switch and stops
    // the comparator, even when pd arrived after the falling edge. The plates
    // are parked half a cycle later, once the top plate is held, and are
    // released at once on the edge that leaves power-down. Reset parks them
    // at once, because reset must not wait for a clock.
    assign tsw  = parked || (hold_top && !release_top);
    assign cen  = compare && !parked;
    assign park = parked && park_late;

endmodule
