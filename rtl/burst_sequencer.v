// -----------------------------------------------------------------------------
// rtl/burst_sequencer.v
// Burst sequencer, TX_EN to EN, PRE and MUTE
// -----------------------------------------------------------------------------
//
// tx_en is taken as synchronous to clk: the radio drives it from the same 40 MHz
// reference, so it is sampled without a synchronizer and a change acts at the
// next rising edge of clk. A source from another clock domain must be
// synchronized first, and its synchronizer's cycles then add to the wake time.
//
// rst_n low puts the sequencer in Off at once (EN and PRE low, MUTE high) and
// holds it there. Leaving EN low also mutes the driver inside the block, so a
// reset from Transmit, which drops EN together with raising MUTE, leaves no
// switch driven. rst_n must be released synchronously to clk.
//
// Every output comes from a flip-flop. MUTE is the inverse of the Transmit
// flip-flop, so a flip-flop that powers up at zero gives the Off outputs before
// the first reset or clock edge.

`timescale 1ns / 1ps

module burst_sequencer #(
    parameter integer PRE_CYCLES    = 3,
    parameter integer SETTLE_CYCLES = 1,
    parameter integer RAMP_CYCLES   = 1
) (
    input  wire clk,
    input  wire rst_n,
    input  wire tx_en,
    output wire en,
    output wire pre,
    output wire mute
);

    // -------------------------------------------------------------------------
    // States
    // -------------------------------------------------------------------------

    localparam [2:0] OFF       = 3'd0,
                     PRECHARGE = 3'd1,
                     SETTLE    = 3'd2,
                     TRANSMIT  = 3'd3,
                     RAMP_DOWN = 3'd4;

    localparam integer LONGEST = (PRE_CYCLES > SETTLE_CYCLES)
                               ? ((PRE_CYCLES > RAMP_CYCLES) ? PRE_CYCLES : RAMP_CYCLES)
                               : ((SETTLE_CYCLES > RAMP_CYCLES) ? SETTLE_CYCLES : RAMP_CYCLES);
    localparam integer COUNT_BITS = (LONGEST > 1) ? $clog2(LONGEST) : 1;

    localparam [31:0] PRE_LOAD    = PRE_CYCLES - 1;
    localparam [31:0] SETTLE_LOAD = SETTLE_CYCLES - 1;
    localparam [31:0] RAMP_LOAD   = RAMP_CYCLES - 1;

    reg [2:0]            state;
    reg [COUNT_BITS-1:0] count;
    reg                  en_q;
    reg                  pre_q;
    reg                  transmit_q;

    reg [2:0]            next_state;
    reg [COUNT_BITS-1:0] next_count;

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------

    // A timed state loads its length less one and leaves when the count is zero
    always @(*) begin
        next_state = state;
        next_count = count;
        case (state)
            OFF:
                if (tx_en) begin
                    next_state = PRECHARGE;
                    next_count = PRE_LOAD[COUNT_BITS-1:0];
                end
            PRECHARGE:
                if (!tx_en) begin
                    next_state = RAMP_DOWN;
                    next_count = RAMP_LOAD[COUNT_BITS-1:0];
                end else if (count == 0) begin
                    next_state = SETTLE;
                    next_count = SETTLE_LOAD[COUNT_BITS-1:0];
                end else
                    next_count = count - 1'b1;
            SETTLE:
                if (!tx_en) begin
                    next_state = RAMP_DOWN;
                    next_count = RAMP_LOAD[COUNT_BITS-1:0];
                end else if (count == 0)
                    next_state = TRANSMIT;
                else
                    next_count = count - 1'b1;
            TRANSMIT:
                if (!tx_en) begin
                    next_state = RAMP_DOWN;
                    next_count = RAMP_LOAD[COUNT_BITS-1:0];
                end
            RAMP_DOWN:
                if (tx_en) begin
                    next_state = PRECHARGE;
                    next_count = PRE_LOAD[COUNT_BITS-1:0];
                end else if (count == 0)
                    next_state = OFF;
                else
                    next_count = count - 1'b1;
            default: begin
                next_state = RAMP_DOWN;
                next_count = RAMP_LOAD[COUNT_BITS-1:0];
            end
        endcase
    end

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= OFF;
            count      <= {COUNT_BITS{1'b0}};
            en_q       <= 1'b0;
            pre_q      <= 1'b0;
            transmit_q <= 1'b0;
        end else begin
            state      <= next_state;
            count      <= next_count;
            en_q       <= next_state != OFF;
            pre_q      <= next_state == PRECHARGE;
            transmit_q <= next_state == TRANSMIT;
        end
    end

    assign en   = en_q;
    assign pre  = pre_q;
    assign mute = ~transmit_q;

endmodule
