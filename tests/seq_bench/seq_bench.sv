`timescale 1ns / 1ps

module seq_bench;

    localparam int  PARK_CYCLES  = 256;
    localparam real PERIOD_NS    = 10.0;
    localparam real WAKE_MAX_NS  = 250.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       dout;
    logic       pon, track, strobe, vgen, det, valid;
    logic [3:0] trim = 4'b1000;
    real        amplitude_mvppd = 0.0;
    int         failures = 0;
    int         checks = 0;
    int         strobes = 0;

    wk_seq #(.PARK_CYCLES(PARK_CYCLES)) sequencer (.clk, .rst_n, .en, .din(dout), .pon, .track, .strobe, .vgen, .det, .valid);
    wacten_model dut (.pon, .track, .strobe, .vgen, .trim, .dout, .amplitude_mvppd);

    always #(PERIOD_NS / 2) clk = ~clk;
    always @(posedge strobe) strobes++;

    task automatic check(logic condition, string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0t ns: pon track strobe vgen det valid = %b%b%b%b%b%b", what, $realtime,
                     pon, track, strobe, vgen, det, valid);
        end
    endtask

    // enable is synchronous, so it moves 3 ns after a rising edge
    task automatic set_enable(logic value);
        @(posedge clk) #3 en = value;
    endtask

    task automatic cycles(int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // VALID within a bounded number of cycles; returns the time from EN
    task automatic await_valid(string what, output real wake_ns);
        real start;
        int  waited;
        start  = $realtime;
        waited = 0;
        while (!valid && waited < PARK_CYCLES + 40) begin
            @(posedge clk) #1;
            waited++;
        end
        check(valid, {what, ": VALID rises"});
        wake_ns = $realtime - 1 - start;
    endtask

    task automatic wake(real mvppd, logic expected, string what);
        real wake_ns;
        amplitude_mvppd = mvppd;
        set_enable(1'b1);
        await_valid(what, wake_ns);
        check(wake_ns <= WAKE_MAX_NS, {what, ": wake-up within 250 ns"});
        check(det === expected, {what, ": DET"});
        check(!pon, {what, ": analog powered down after the decision"});
        amplitude_mvppd = 0.0;
        set_enable(1'b0);
        cycles(2);
        check(!valid && !det, {what, ": VALID and DET cleared"});
        cycles(20);
    endtask

    task automatic abort(int after, string what);
        int strobes_before;
        amplitude_mvppd = 100.0;
        set_enable(1'b1);
        cycles(after);
        #2 en = 1'b0;
        @(posedge clk) #1;
        strobes_before = strobes;
        check(!pon && !track && !strobe && !valid, {what, ": powered down on the next edge"});
        #2 check(!dut.pon_h, {what, ": analog supply off through the shifter"});
        repeat (30) begin
            @(posedge clk) #1;
            check(!valid && !pon, {what, ": stays down"});
        end
        check(strobes == strobes_before, {what, ": no decision after the abort"});
        amplitude_mvppd = 0.0;
    endtask

    initial begin
        real wake_ns;
        int  edges;
        int  strobes_before;

        // reset, then a wake asked for inside the park
        cycles(3);
        check({pon, track, strobe, vgen, det, valid} == 6'b0, "reset");
        @(negedge clk) rst_n = 1'b1;
        cycles(4);
        check(pon && vgen && !track, "park powers the analog part");
        amplitude_mvppd = 100.0;
        set_enable(1'b1);
        edges = 0;
        while (!track && edges < PARK_CYCLES + 10) begin
            @(posedge clk) #1;
            edges++;
            if (!track) check(pon && vgen && !strobe, "park holds pon and vgen");
        end
        check(edges >= PARK_CYCLES - 10 && edges <= PARK_CYCLES, "park wake starts on the park's last cycles");
        await_valid("park wake", wake_ns);
        check(det === 1'b1, "park wake: DET at 100 mVppd");
        amplitude_mvppd = 0.0;
        set_enable(1'b0);
        cycles(20);

        // plain wakes
        wake(100.0, 1'b1, "wake at 100 mVppd");
        wake(30.0, 1'b0, "wake at 30 mVppd");
        wake(100.0, 1'b1, "wake at 100 mVppd after a low decision");

        // enable held high gives one decision only
        amplitude_mvppd = 100.0;
        strobes_before = strobes;
        set_enable(1'b1);
        await_valid("enable held", wake_ns);
        repeat (40) begin
            @(posedge clk) #1;
            check(valid && det && !pon, "enable held: decision held, analog down");
        end
        check(strobes - strobes_before == 1, "enable held: one decision");
        set_enable(1'b0);
        cycles(20);

        // aborts in tracking and while the latch evaluates
        abort(3, "abort in tracking");
        abort(8, "abort in the decision");
        wake(30.0, 1'b0, "wake at 30 mVppd after the aborts");

        // reset in mid-sequence clears the outputs at once and parks again
        amplitude_mvppd = 100.0;
        set_enable(1'b1);
        cycles(4);
        #2 rst_n = 1'b0;
        #1 check({pon, track, strobe, vgen, det, valid} == 6'b0, "reset in mid-sequence clears the outputs");
        cycles(3);
        check({pon, track, strobe, vgen, det, valid} == 6'b0, "reset held");
        @(negedge clk) rst_n = 1'b1;
        await_valid("wake after the reset", wake_ns);
        check(det === 1'b1, "wake after the reset: DET at 100 mVppd, started from the park");
        check(wake_ns > PARK_CYCLES * PERIOD_NS, "wake after the reset waits for the park");
        set_enable(1'b0);
        amplitude_mvppd = 0.0;
        cycles(20);
        wake(30.0, 1'b0, "wake at 30 mVppd after the reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
