`timescale 1ns / 1ps

module seq_bench;

    localparam int  PARK_CYCLES   = 96;
    localparam int  CLAMP_CYCLES  = 4;
    localparam int  ZERO_CYCLES   = 5;
    localparam int  TRACK_CYCLES  = 11;
    localparam int  DECIDE_CYCLES = 13;
    localparam real PERIOD_NS     = 10.0;
    localparam real WAKE_MAX_NS   = 250.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       dout;
    logic       pon, track, strobe, vgen, zero, clamp, park, det, valid;
    logic [3:0] trim = 4'b1000;
    real        amplitude_mvppd = 0.0;
    int         checks = 0;
    int         strobes = 0;

    // counts as failed until the run reaches its end
    int         failures = 1;

    wk_seq #(.PARK_CYCLES(PARK_CYCLES)) sequencer (.clk, .rst_n, .en, .din(dout), .pon, .track, .strobe, .vgen, .zero, .clamp,
                                                   .park, .det, .valid);
    wacten_model dut (.pon, .track, .strobe, .vgen, .zero, .clamp, .park, .trim, .dout, .amplitude_mvppd);

    always #(PERIOD_NS / 2) clk = ~clk;
    always @(posedge strobe) strobes++;

    task automatic check(logic condition, string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0t ns: pon track strobe vgen zero clamp park det valid = %b%b%b%b%b%b%b%b%b", what,
                     $realtime, pon, track, strobe, vgen, zero, clamp, park, det, valid);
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

    // levels of pon track strobe vgen zero clamp park valid, counted in rising edges from the one that
    // starts the wake and read 1 ns after it, or 1 ns after the falling edge that follows it
    function automatic logic [7:0] wake_levels(int cycle, bit late);
        logic powered;
        powered = cycle < DECIDE_CYCLES;
        return {powered, cycle < TRACK_CYCLES, powered && (cycle > TRACK_CYCLES || (cycle == TRACK_CYCLES && late)),
                cycle <= DECIDE_CYCLES, cycle < ZERO_CYCLES, cycle < CLAMP_CYCLES, 1'b0, cycle >= DECIDE_CYCLES};
    endfunction

    function automatic logic [7:0] levels();
        return {pon, track, strobe, vgen, zero, clamp, park, valid};
    endfunction

    // every edge of a wake from the rising edge that starts it; returns the time from EN to VALID
    task automatic follow_wake(string what, real enable_ns, output real wake_ns);
        wake_ns = 0.0;
        for (int cycle = 0; cycle <= DECIDE_CYCLES + 1; cycle++) begin
            if (cycle > 0) @(posedge clk) #1;
            if (cycle == DECIDE_CYCLES) wake_ns = $realtime - 1 - enable_ns;
            check(levels() === wake_levels(cycle, 1'b0), $sformatf("%s: levels at c%0d", what, cycle));
            #5 check(levels() === wake_levels(cycle, 1'b1), $sformatf("%s: levels at c%0d, late half", what, cycle));
        end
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
        real enable_ns;
        amplitude_mvppd = mvppd;
        set_enable(1'b1);
        enable_ns = $realtime;
        @(posedge clk) #1;
        check(track, {what, ": the wake starts on the first edge after EN"});
        follow_wake(what, enable_ns, wake_ns);
        check(valid, {what, ": VALID rises"});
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
        check(!pon && !track && !strobe && !zero && !clamp && !park && !valid, {what, ": powered down on the next edge"});
        #2 check(!dut.pon_h, {what, ": analog supply off through the shifter"});
        repeat (30) begin
            @(posedge clk) #1;
            check(!valid && !pon && !zero && !clamp && !vgen, {what, ": stays down"});
        end
        check(strobes == strobes_before, {what, ": no decision after the abort"});
        amplitude_mvppd = 0.0;
    endtask

    initial begin
        real wake_ns;
        real enable_ns;
        int  edges;
        int  strobes_before;

        // reset, then a wake asked for inside the park
        cycles(3);
        check(levels() === 8'b00000010 && det === 1'b0, "reset");
        @(negedge clk) rst_n = 1'b1;
        cycles(4);
        check(levels() === 8'b10011110, "park powers and zeroes the analog part");
        amplitude_mvppd = 100.0;
        set_enable(1'b1);
        enable_ns = $realtime;
        edges = 0;
        while (!track && edges < PARK_CYCLES + 10) begin
            @(posedge clk) #1;
            edges++;
            if (!track) check(levels() === 8'b10011110, "park holds pon, vgen, zero and clamp");
        end
        check(edges >= PARK_CYCLES - 10 && edges <= PARK_CYCLES, "park wake starts on the park's last cycles");
        follow_wake("park wake", enable_ns, wake_ns);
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
            check(valid && det && !pon && !zero && !clamp && !park, "enable held: decision held, analog down");
        end
        check(strobes - strobes_before == 1, "enable held: one decision");
        set_enable(1'b0);
        cycles(20);

        // an abort in each phase, counted in the cycles that ran
        abort(3, "abort in the zero phase");
        abort(5, "abort in the release");
        abort(8, "abort in the measure");
        abort(12, "abort in the hold");
        abort(13, "abort in the decision");
        wake(30.0, 1'b0, "wake at 30 mVppd after the aborts");

        // reset in mid-sequence clears the outputs at once and parks again
        amplitude_mvppd = 100.0;
        set_enable(1'b1);
        cycles(4);
        #2 rst_n = 1'b0;
        #1 check(levels() === 8'b00000010 && det === 1'b0, "reset in mid-sequence clears the outputs and parks again");
        cycles(3);
        check(levels() === 8'b00000010 && det === 1'b0, "reset held");
        @(negedge clk) rst_n = 1'b1;
        await_valid("wake after the reset", wake_ns);
        check(det === 1'b1, "wake after the reset: DET at 100 mVppd, started from the park");
        check(wake_ns > PARK_CYCLES * PERIOD_NS, "wake after the reset waits for the park");
        set_enable(1'b0);
        amplitude_mvppd = 0.0;
        cycles(20);
        wake(30.0, 1'b0, "wake at 30 mVppd after the reset");

        failures--;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
