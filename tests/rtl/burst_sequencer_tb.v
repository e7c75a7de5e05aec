// -----------------------------------------------------------------------------
// tests/rtl/burst_sequencer_tb.v
// Self-checking Icarus testbench of the burst sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// Checks at one set of cycle counts
// -----------------------------------------------------------------------------

module sequencer_checks #(
    parameter integer PRE_CYCLES    = 3,
    parameter integer SETTLE_CYCLES = 1,
    parameter integer RAMP_CYCLES   = 1,
    parameter integer SEED          = 1,
    parameter integer RANDOM_CYCLES = 40000
) (
    output reg     done,
    output integer checks
);

    localparam real PERIOD = 25.0;

    localparam integer OFF       = 0,
                       PRECHARGE = 1,
                       SETTLE    = 2,
                       TRANSMIT  = 3,
                       RAMP_DOWN = 4;

    // A run can't outlast this, so a hung case fails instead of running forever
    localparam integer CYCLE_LIMIT = RANDOM_CYCLES + 5000;

    reg clk   = 1'b0;
    reg rst_n = 1'b1;
    reg tx_en = 1'b0;

    wire en, pre, mute;

    reg  checking = 1'b0;
    string name;

    always #(PERIOD / 2) clk = ~clk;

    burst_sequencer #(
        .PRE_CYCLES    (PRE_CYCLES),
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .RAMP_CYCLES   (RAMP_CYCLES)
    ) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .tx_en (tx_en),
        .en    (en),
        .pre   (pre),
        .mute  (mute)
    );

    // -------------------------------------------------------------------------
    // Checking
    // -------------------------------------------------------------------------

    initial checks = 0;

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok)
            $fatal(1, "%s: %s at %0.3f ns (en %b, pre %b, mute %b)",
                   name, what, $realtime, en, pre, mute);
    endtask

    function automatic [2:0] outputs_of(input integer mode);
        case (mode)
            OFF:       outputs_of = 3'b001;
            PRECHARGE: outputs_of = 3'b111;
            SETTLE:    outputs_of = 3'b101;
            TRANSMIT:  outputs_of = 3'b100;
            RAMP_DOWN: outputs_of = 3'b101;
            default:   outputs_of = 3'bxxx;
        endcase
    endfunction

    function automatic string mode_name(input integer mode);
        case (mode)
            OFF:       mode_name = "Off";
            PRECHARGE: mode_name = "Precharge";
            SETTLE:    mode_name = "Settle";
            TRANSMIT:  mode_name = "Transmit";
            RAMP_DOWN: mode_name = "Ramp-down";
            default:   mode_name = "unknown";
        endcase
    endfunction

    task automatic expect_mode(input integer mode, input string what);
        check({en, pre, mute} === outputs_of(mode),
              $sformatf("%s, expected the %s outputs", what, mode_name(mode)));
    endtask

    function automatic bit same_time(input realtime a, input realtime b);
        same_time = (a - b < 0.001) && (b - a < 0.001);
    endfunction

    // -------------------------------------------------------------------------
    // Timing
    // -------------------------------------------------------------------------

    // Every case checks half a nanosecond after an edge and changes its
    // inputs at a phase measured from that edge
    task automatic after_edge(input real phase);
        @(posedge clk);
        #(phase);
    endtask

    task automatic to_phase(input real phase);
        #(phase - 0.5);
    endtask

    task automatic before_edge(input real phase);
        #(PERIOD - phase - 0.5);
    endtask

    task automatic expect_next(input integer mode, input string what);
        after_edge(0.5);
        expect_mode(mode, what);
    endtask

    task automatic expect_cycles(input integer count, input integer mode, input string what);
        repeat (count) expect_next(mode, what);
    endtask

    // From the check point after an edge in Off, on through Settle into Transmit
    task automatic start_burst(input string what);
        to_phase(1);
        tx_en = 1'b1;
        expect_cycles(PRE_CYCLES, PRECHARGE, what);
        expect_cycles(SETTLE_CYCLES, SETTLE, what);
        expect_next(TRANSMIT, what);
    endtask

    task automatic end_burst(input string what);
        to_phase(1);
        tx_en = 1'b0;
        expect_cycles(RAMP_CYCLES, RAMP_DOWN, what);
        expect_cycles(2, OFF, what);
    endtask

    // -------------------------------------------------------------------------
    // Invariants and output edges
    // -------------------------------------------------------------------------

    realtime edge_time  = -1.0;
    realtime reset_time = -1.0;
    realtime en_rise, en_fall, pre_rise, pre_fall, mute_rise, mute_fall;

    always @(posedge clk) edge_time = $realtime;
    always @(negedge rst_n) reset_time = $realtime;

    always @(clk)
        if (checking) begin
            check(^{en, pre, mute} !== 1'bx, "output unknown");
            check(!(!mute && !en), "MUTE low while EN is low");
            check(!(pre && !mute), "PRE high while MUTE is low");
        end

    // Outputs come from flip-flops, so they move only at a rising edge or a reset
    always @(en or pre or mute)
        if (checking)
            check(same_time($realtime, edge_time) || same_time($realtime, reset_time),
                  "output changed between clock edges");

    always @(posedge en)   en_rise   = $realtime;
    always @(negedge en)   en_fall   = $realtime;
    always @(posedge pre)  pre_rise  = $realtime;
    always @(negedge pre)  pre_fall  = $realtime;
    always @(posedge mute) mute_rise = $realtime;
    always @(negedge mute) mute_fall = $realtime;

    // -------------------------------------------------------------------------
    // Cycle model
    // -------------------------------------------------------------------------

    // The mode follows from the lengths of the current TX_EN run alone, because
    // every rise of TX_EN starts a fresh Precharge and every fall a Ramp-down
    integer high_run, low_run;
    bit     burst_seen;
    integer model_mode, next_mode;
    integer entered [0:4][0:4];
    integer resets  [0:4];

    function automatic integer mode_of_runs(input integer high, input integer low, input bit burst);
        if (high > PRE_CYCLES + SETTLE_CYCLES)
            mode_of_runs = TRANSMIT;
        else if (high > PRE_CYCLES)
            mode_of_runs = SETTLE;
        else if (high > 0)
            mode_of_runs = PRECHARGE;
        else if (burst && low <= RAMP_CYCLES)
            mode_of_runs = RAMP_DOWN;
        else
            mode_of_runs = OFF;
    endfunction

    task automatic clear_coverage;
        for (int from = 0; from < 5; from++) begin
            resets[from] = 0;
            for (int to = 0; to < 5; to++)
                entered[from][to] = 0;
        end
    endtask

    initial begin
        clear_coverage();
        model_mode = OFF;
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            if (model_mode != OFF)
                resets[model_mode] = resets[model_mode] + 1;
            high_run   = 0;
            low_run    = 0;
            burst_seen = 1'b0;
            model_mode = OFF;
        end else begin
            if (tx_en) begin
                high_run   = (high_run < 1000) ? high_run + 1 : high_run;
                low_run    = 0;
                burst_seen = 1'b1;
            end else begin
                high_run   = 0;
                low_run    = (low_run < 1000) ? low_run + 1 : low_run;
            end

            next_mode = mode_of_runs(high_run, low_run, burst_seen);
            if (next_mode != model_mode)
                entered[model_mode][next_mode] = entered[model_mode][next_mode] + 1;
            model_mode = next_mode;
        end
    end

    always @(posedge clk) begin
        #1;
        if (checking)
            check({en, pre, mute} === outputs_of(model_mode),
                  $sformatf("cycle model expects the %s outputs", mode_name(model_mode)));
    end

    // -------------------------------------------------------------------------
    // Nominal burst
    // -------------------------------------------------------------------------

    task automatic nominal_burst;
        realtime tx_rise, tx_fall;

        to_phase(1);
        tx_en   = 1'b1;
        tx_rise = $realtime;
        expect_cycles(PRE_CYCLES, PRECHARGE, "nominal burst");
        expect_cycles(SETTLE_CYCLES, SETTLE, "nominal burst");
        expect_cycles(8, TRANSMIT, "nominal burst");

        to_phase(1);
        tx_en   = 1'b0;
        tx_fall = $realtime;
        expect_cycles(RAMP_CYCLES, RAMP_DOWN, "nominal burst");
        expect_cycles(2, OFF, "nominal burst");

        check(same_time(en_rise, tx_rise + PERIOD - 1.0), "EN rose at another edge than the next");
        check(same_time(pre_rise, en_rise), "PRE and EN rose apart");
        check(same_time(pre_fall - pre_rise, PRE_CYCLES * PERIOD), "PRE length");
        check(same_time(mute_fall - pre_fall, SETTLE_CYCLES * PERIOD), "MUTE fall after PRE");
        check(same_time(mute_rise, tx_fall + PERIOD - 1.0), "MUTE rose at another edge than the next");
        check(same_time(en_fall - mute_rise, RAMP_CYCLES * PERIOD), "EN fall after MUTE");
    endtask

    // -------------------------------------------------------------------------
    // TX_EN at every phase of the clock
    // -------------------------------------------------------------------------

    task automatic phase_sweep;
        for (int phase = 1; phase < PERIOD; phase++) begin
            after_edge(phase);
            tx_en = 1'b1;
            before_edge(phase);
            expect_mode(OFF, $sformatf("TX_EN rose %0d ns after an edge, before the next", phase));
            expect_next(PRECHARGE, $sformatf("TX_EN rose %0d ns after an edge", phase));
            expect_cycles(PRE_CYCLES - 1, PRECHARGE, "phase sweep");
            expect_cycles(SETTLE_CYCLES, SETTLE, "phase sweep");
            expect_next(TRANSMIT, "phase sweep");

            to_phase(phase);
            tx_en = 1'b0;
            before_edge(phase);
            expect_mode(TRANSMIT, $sformatf("TX_EN fell %0d ns after an edge, before the next", phase));
            expect_next(RAMP_DOWN, $sformatf("TX_EN fell %0d ns after an edge", phase));
            expect_cycles(RAMP_CYCLES - 1, RAMP_DOWN, "phase sweep");
            expect_cycles(2, OFF, "phase sweep");
        end
    endtask

    // -------------------------------------------------------------------------
    // Mode changes
    // -------------------------------------------------------------------------

    task automatic fall_in_precharge;
        for (int cycle = 1; cycle <= PRE_CYCLES; cycle++) begin
            to_phase(1);
            tx_en = 1'b1;
            expect_cycles(cycle, PRECHARGE, "before TX_EN fell in Precharge");
            end_burst($sformatf("TX_EN fell in Precharge cycle %0d", cycle));
        end
    endtask

    task automatic fall_in_settle;
        for (int cycle = 1; cycle <= SETTLE_CYCLES; cycle++) begin
            to_phase(1);
            tx_en = 1'b1;
            expect_cycles(PRE_CYCLES, PRECHARGE, "before TX_EN fell in Settle");
            expect_cycles(cycle, SETTLE, "before TX_EN fell in Settle");
            end_burst($sformatf("TX_EN fell in Settle cycle %0d", cycle));
        end
    endtask

    task automatic rise_in_ramp_down;
        for (int cycle = 1; cycle <= RAMP_CYCLES; cycle++) begin
            start_burst("before TX_EN rose in Ramp-down");
            to_phase(1);
            tx_en = 1'b0;
            expect_cycles(cycle, RAMP_DOWN, "before TX_EN rose in Ramp-down");
            start_burst($sformatf("TX_EN rose in Ramp-down cycle %0d", cycle));
            end_burst("after TX_EN rose in Ramp-down");
        end
    endtask

    // Sampled high at exactly one edge, whatever the phase of the pulse
    task automatic one_cycle_pulse(input integer phase);
        string what;

        what = $sformatf("one-cycle pulse at %0d ns", phase);
        after_edge(phase);
        tx_en = 1'b1;
        expect_next(PRECHARGE, what);
        to_phase(phase);
        tx_en = 1'b0;
        expect_cycles(RAMP_CYCLES, RAMP_DOWN, what);
        expect_cycles(2, OFF, what);
        check(same_time(pre_fall - pre_rise, PERIOD), $sformatf("%s, PRE length", what));
        check(same_time(en_fall - en_rise, (1 + RAMP_CYCLES) * PERIOD), $sformatf("%s, EN length", what));
    endtask

    // -------------------------------------------------------------------------
    // Reset in every mode
    // -------------------------------------------------------------------------

    // rst_n falls mid-cycle and is held across edges with TX_EN high, then is
    // released just after an edge, because the sequencer needs a synchronous release
    task automatic reset_in(input integer mode);
        string what;

        what = $sformatf("reset in %s", mode_name(mode));
        case (mode)
            PRECHARGE: begin
                to_phase(1);
                tx_en = 1'b1;
                expect_cycles((PRE_CYCLES + 1) / 2, PRECHARGE, what);
            end
            SETTLE: begin
                to_phase(1);
                tx_en = 1'b1;
                expect_cycles(PRE_CYCLES, PRECHARGE, what);
                expect_next(SETTLE, what);
            end
            TRANSMIT: begin
                start_burst(what);
                expect_next(TRANSMIT, what);
            end
            RAMP_DOWN: begin
                start_burst(what);
                to_phase(1);
                tx_en = 1'b0;
                expect_next(RAMP_DOWN, what);
            end
        endcase
        expect_mode(mode, what);

        to_phase(10);
        rst_n = 1'b0;
        tx_en = 1'b1;
        #0.1;
        expect_mode(OFF, $sformatf("%s, at once", what));
        expect_cycles(3, OFF, $sformatf("%s, held", what));

        to_phase(1);
        rst_n = 1'b1;
        expect_cycles(PRE_CYCLES, PRECHARGE, $sformatf("%s, after release", what));
        expect_cycles(SETTLE_CYCLES, SETTLE, $sformatf("%s, after release", what));
        expect_next(TRANSMIT, $sformatf("%s, after release", what));
        end_burst($sformatf("%s, after release", what));
    endtask

    // -------------------------------------------------------------------------
    // Pseudo-random TX_EN against the cycle model
    // -------------------------------------------------------------------------

    integer seed = SEED;

    function automatic integer random_below(input integer limit);
        random_below = $unsigned($random(seed)) % limit;
    endfunction

    task automatic random_stream(input integer cycles);
        integer hold = 0;
        integer phase;

        clear_coverage();
        for (int cycle = 0; cycle < cycles; cycle++) begin
            phase = 1 + random_below(24);
            after_edge(phase);
            if (random_below(300) == 0) begin
                rst_n = 1'b0;
                after_edge(1);
                rst_n = 1'b1;
            end else if (hold == 0) begin
                tx_en = ~tx_en;
                if (random_below(8) == 0)
                    hold = random_below(40);
                else
                    hold = random_below(PRE_CYCLES + SETTLE_CYCLES + RAMP_CYCLES + 2);
            end else
                hold = hold - 1;
        end
        tx_en = 1'b0;
        expect_cycles(RAMP_CYCLES + 2, OFF, "after the random stream");
    endtask

    // The stream must have taken every change of mode and reset every mode
    task automatic check_change(input integer from, input integer to);
        check(entered[from][to] >= 10,
              $sformatf("random stream went from %s to %s only %0d times",
                        mode_name(from), mode_name(to), entered[from][to]));
    endtask

    task automatic random_coverage;
        check_change(OFF, PRECHARGE);
        check_change(PRECHARGE, SETTLE);
        check_change(PRECHARGE, RAMP_DOWN);
        check_change(SETTLE, TRANSMIT);
        check_change(SETTLE, RAMP_DOWN);
        check_change(TRANSMIT, RAMP_DOWN);
        check_change(RAMP_DOWN, PRECHARGE);
        check_change(RAMP_DOWN, OFF);
        for (int mode = PRECHARGE; mode <= RAMP_DOWN; mode++)
            check(resets[mode] >= 3,
                  $sformatf("random stream reset %s only %0d times", mode_name(mode), resets[mode]));
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        #(PERIOD * CYCLE_LIMIT);
        $fatal(1, "%s: not finished within %0d cycles", name, CYCLE_LIMIT);
    end

    initial begin
        done = 1'b0;
        name = $sformatf("PRE_CYCLES %0d, SETTLE_CYCLES %0d, RAMP_CYCLES %0d",
                         PRE_CYCLES, SETTLE_CYCLES, RAMP_CYCLES);

        #1;
        rst_n = 1'b0;
        #0.1;
        checking = 1'b1;
        expect_mode(OFF, "first reset");
        after_edge(1);
        rst_n = 1'b1;
        expect_cycles(2, OFF, "after the first reset");

        nominal_burst();
        phase_sweep();
        fall_in_precharge();
        fall_in_settle();
        rise_in_ramp_down();
        one_cycle_pulse(1);
        one_cycle_pulse(12);
        one_cycle_pulse(24);
        for (int mode = OFF; mode <= RAMP_DOWN; mode++)
            reset_in(mode);
        random_stream(RANDOM_CYCLES);
        random_coverage();

        $display("%s: %0d checks passed", name, checks);
        done = 1'b1;
    end

endmodule

// -----------------------------------------------------------------------------
// Testbench top, three sets of cycle counts
// -----------------------------------------------------------------------------

module burst_sequencer_tb;

    wire    nominal_done, longer_done, shortest_done;
    integer nominal_checks, longer_checks, shortest_checks;

    sequencer_checks #(
        .PRE_CYCLES (3), .SETTLE_CYCLES (1), .RAMP_CYCLES (1), .SEED (1)
    ) nominal (.done (nominal_done), .checks (nominal_checks));

    sequencer_checks #(
        .PRE_CYCLES (5), .SETTLE_CYCLES (2), .RAMP_CYCLES (2), .SEED (2)
    ) longer (.done (longer_done), .checks (longer_checks));

    // One-cycle Precharge, and the longest count held in Settle
    sequencer_checks #(
        .PRE_CYCLES (1), .SETTLE_CYCLES (4), .RAMP_CYCLES (2), .SEED (3)
    ) shortest (.done (shortest_done), .checks (shortest_checks));

    initial begin
        wait (nominal_done && longer_done && shortest_done);
        $display("burst_sequencer_tb: %0d checks passed",
                 nominal_checks + longer_checks + shortest_checks);
        $finish(0);
    end

endmodule
