// -----------------------------------------------------------------------------
// benches/enable_sequence.v
// Edges of the burst sequencer under the enable stimulus
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module enable_sequence;

    longint period_ps;
    longint clock_ps;
    longint reset_ps;
    longint tx_on_ps;
    longint tx_off_ps;
    longint stop_ps;

    logic clk   = 1'b0;
    logic rst_n;
    logic tx_en = 1'b0;
    wire  en;
    wire  pre;
    wire  mute;

    logic watching = 1'b0;

    burst_sequencer dut (
        .clk   (clk),
        .rst_n (rst_n),
        .tx_en (tx_en),
        .en    (en),
        .pre   (pre),
        .mute  (mute)
    );

    // -------------------------------------------------------------------------
    // Stimulus times
    // -------------------------------------------------------------------------

    function automatic bit on_clock_edge(longint moment);
        return moment >= clock_ps && (moment - clock_ps) % period_ps == 0;
    endfunction

    initial begin
        if (!$value$plusargs("period_ps=%d", period_ps)) $fatal(1, "plusarg period_ps missing");
        if (!$value$plusargs("clock_ps=%d",  clock_ps))  $fatal(1, "plusarg clock_ps missing");
        if (!$value$plusargs("reset_ps=%d",  reset_ps))  $fatal(1, "plusarg reset_ps missing");
        if (!$value$plusargs("tx_on_ps=%d",  tx_on_ps))  $fatal(1, "plusarg tx_on_ps missing");
        if (!$value$plusargs("tx_off_ps=%d", tx_off_ps)) $fatal(1, "plusarg tx_off_ps missing");
        if (!$value$plusargs("stop_ps=%d",   stop_ps))   $fatal(1, "plusarg stop_ps missing");

        if (period_ps < 2 || clock_ps < 0 || reset_ps <= 0 || tx_on_ps < 0)
            $fatal(1, "period below 2 ps, or a negative time, or reset released at 0");
        if (tx_off_ps <= tx_on_ps || stop_ps <= tx_off_ps || stop_ps <= reset_ps)
            $fatal(1, "stimulus times out of order");

        // A change on a rising clock edge races the flip-flops, so its result is undefined
        if (on_clock_edge(reset_ps) || on_clock_edge(tx_on_ps) || on_clock_edge(tx_off_ps))
            $fatal(1, "reset or tx_en changes on a rising clock edge");
    end

    // -------------------------------------------------------------------------
    // Clock, low at time 0
    // -------------------------------------------------------------------------

    initial begin
        #0;
        #(clock_ps);
        forever begin
            clk = 1'b1;
            #(period_ps / 2);
            clk = 1'b0;
            #(period_ps - period_ps / 2);
        end
    end

    // -------------------------------------------------------------------------
    // Reset and tx_en
    // -------------------------------------------------------------------------

    // Reset is asserted after #0 so that the flip-flops already wait on its edge
    initial begin
        #0;
        rst_n = 1'b0;
        #(reset_ps);
        // Icarus 13 gives $isunknown of a concatenation of wires as 1, so each is tested alone
        if ($isunknown(en) || $isunknown(pre) || $isunknown(mute))
            $fatal(1, "an output is unknown in reset");
        $display("level en %0d", en);
        $display("level pre %0d", pre);
        $display("level mute %0d", mute);
        watching = 1'b1;
        rst_n = 1'b1;
    end

    initial begin
        #0;
        #(tx_on_ps);
        tx_en = 1'b1;
        #(tx_off_ps - tx_on_ps);
        tx_en = 1'b0;
    end

    initial begin
        #0;
        #(stop_ps);
        $display("end %0d", $time);
        $finish(0);
    end

    // -------------------------------------------------------------------------
    // Output edges
    // -------------------------------------------------------------------------

    // An edge at the stop itself is left out, as the analog run ends before it crosses
    always @(en)   if (watching && $time < stop_ps) report("en", en);
    always @(pre)  if (watching && $time < stop_ps) report("pre", pre);
    always @(mute) if (watching && $time < stop_ps) report("mute", mute);

    task automatic report(string name, logic value);
        if ($isunknown(value)) $fatal(1, "%s is unknown at %0d ps", name, $time);
        $display("edge %s %s %0d", name, value ? "rise" : "fall", $time);
    endtask

endmodule
