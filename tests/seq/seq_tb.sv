`timescale 1ns / 1ps

module seq_tb;

    localparam int PARK   = 20;
    localparam int CLAMP  = 4;
    localparam int ZERO   = 5;
    localparam int TRACK  = 11;
    localparam int DECIDE = 13;

    // outputs in the order pon track strobe vgen zero clamp park det valid
    localparam logic [8:0] DOWN     = 9'b000000000;
    localparam logic [8:0] IN_RESET = 9'b000000100;
    localparam logic [8:0] PARKED   = 9'b100111100;
    localparam logic [8:0] VG_ONLY  = 9'b000100000;

    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b0;
    logic din = 1'b0;
    logic pon, track, strobe, vgen, zero, clamp, park, det, valid;
    int   checks = 0;

    // counts as failed until the run reaches its end
    int   failures = 1;

    // the bench relies on the default phase counts, and sets only the park
    wk_seq #(.PARK_CYCLES(PARK)) dut (.*);

    always #5 clk = ~clk;

    task automatic expect_outputs(logic [8:0] expected, string when);
        logic [8:0] actual;
        actual = {pon, track, strobe, vgen, zero, clamp, park, det, valid};
        checks++;
        if (actual !== expected) begin
            failures++;
            $display("FAIL %s at %0t: pon track strobe vgen zero clamp park det valid = %b, expected %b",
                     when, $time, actual, expected);
        end
    endtask

    // enable is synchronous, so it changes 3 ns after a rising edge
    task automatic set_enable(logic value);
        @(posedge clk) #3 en = value;
    endtask

    // one ns after the next rising edge
    task automatic after_rise();
        @(posedge clk) #1;
    endtask

    // levels in a wake, counted in rising edges from the one that starts it, read 1 ns after
    // the edge or 1 ns after the falling edge that follows it
    function automatic logic [8:0] wake_levels(int cycle, bit late, logic decision);
        logic powered;
        logic decided;
        powered = cycle < DECIDE;
        decided = cycle >= DECIDE;
        return {powered, cycle < TRACK, powered && (cycle > TRACK || (cycle == TRACK && late)), cycle <= DECIDE,
                cycle < ZERO, cycle < CLAMP, 1'b0, decided && decision, decided};
    endfunction

    function automatic string phase(int cycle);
        if (cycle < CLAMP) return "zero phase";
        if (cycle < ZERO) return "release";
        if (cycle < TRACK) return "measure";
        return "hold and decide";
    endfunction

    // both halves of one cycle; the caller has just passed the rising edge by 1 ns
    task automatic expect_cycle(int cycle, logic decision, string name);
        expect_outputs(wake_levels(cycle, 1'b0, decision), $sformatf("%s c%0d %s", name, cycle, phase(cycle)));
        #5 expect_outputs(wake_levels(cycle, 1'b1, decision), $sformatf("%s c%0d %s, late half", name, cycle, phase(cycle)));
    endtask

    // a wake whose start edge is the next rising edge, up to vgen off
    task automatic run_wake(logic decision, string name);
        for (int cycle = 0; cycle <= DECIDE + 1; cycle++) begin
            after_rise();
            expect_cycle(cycle, decision, name);
        end
    endtask

    // the decision is held while enable stays high, and cleared on the edge after it falls
    task automatic release_wake(logic decision, string name);
        repeat (12) begin
            after_rise();
            expect_outputs({7'b0, decision, 1'b1}, {name, " held"});
        end
        set_enable(1'b0);
        #2 expect_outputs({7'b0, decision, 1'b1}, {name, " enable low, before the edge"});
        after_rise();
        expect_outputs(DOWN, {name, " cleared"});
    endtask

    task automatic decision(logic decision_in, string name);
        din = decision_in;
        set_enable(1'b1);
        run_wake(decision_in, name);
        release_wake(decision_in, name);
    endtask

    // Enable is seen low first on rising edge `seen` of the wake. Everything but vgen drops on
    // that edge, and a wake asked for at once after it runs from a clean start.
    task automatic abort(int seen, logic decision_next);
        string name;
        name = $sformatf("abort at c%0d in the %s", seen, phase(seen - 1));
        din = 1'b1;
        set_enable(1'b1);
        for (int cycle = 0; cycle < seen; cycle++) begin
            after_rise();
            expect_outputs(wake_levels(cycle, 1'b0, 1'b1), $sformatf("%s, c%0d", name, cycle));
            if (cycle == seen - 1) #2 en = 1'b0;
            else #2;
            #3 expect_outputs(wake_levels(cycle, 1'b1, 1'b1), $sformatf("%s, c%0d late half", name, cycle));
        end
        after_rise();
        expect_outputs(VG_ONLY, {name, ", powered down"});
        #2 en = 1'b1;
        din = decision_next;
        #3 expect_outputs(VG_ONLY, {name, ", powered down, late half"});
        run_wake(decision_next, {name, ", next wake"});
        release_wake(decision_next, {name, ", next wake"});
    endtask

    // release reset on a falling edge; the park starts on the third rising edge after it
    task automatic release_reset();
        @(negedge clk) rst_n = 1'b1;
        repeat (2) begin
            after_rise();
            expect_outputs(IN_RESET, "reset synchroniser");
        end
    endtask

    // A wake asked for inside the park starts on its last cycle. Zero and clamp are high from the
    // park and then follow the wake's counts.
    task automatic park_wake(logic decision_in, string name);
        int edges;
        din = decision_in;
        after_rise();
        expect_outputs(PARKED, {name, ", park starts"});
        set_enable(1'b1);
        edges = 0;
        while (!track && edges < PARK + 10) begin
            after_rise();
            edges++;
            if (!track) expect_outputs(PARKED, {name, ", park holds"});
        end
        checks++;
        // enable rose one edge into the park, and the wake starts on the last park cycle
        if (edges != PARK - 2) begin
            failures++;
            $display("FAIL %s: wake started %0d edges after the request, expected %0d", name, edges, PARK - 2);
        end
        expect_cycle(0, decision_in, name);
        for (int cycle = 1; cycle <= DECIDE + 1; cycle++) begin
            after_rise();
            expect_cycle(cycle, decision_in, name);
        end
        release_wake(decision_in, name);
    endtask

    // reset asserted 3 ns after rising edge `cycle` of a wake clears it at once and parks again
    task automatic reset_in_wake(int cycle);
        string name;
        name = $sformatf("reset at c%0d in the %s", cycle, phase(cycle));
        din = 1'b1;
        set_enable(1'b1);
        for (int step = 0; step <= cycle; step++) begin
            after_rise();
            expect_outputs(wake_levels(step, 1'b0, 1'b1), $sformatf("%s, c%0d", name, step));
        end
        #2 rst_n = 1'b0;
        #1 expect_outputs(IN_RESET, {name, ", cleared at once"});
        repeat (2) after_rise();
        expect_outputs(IN_RESET, {name, ", held"});
        release_reset();
        park_wake(1'b0, {name, ", park wake after it"});
    endtask

    initial begin
        // reset: everything powered down, park pending
        #1 rst_n = 1'b0;
        #1 expect_outputs(IN_RESET, "reset");
        repeat (3) after_rise();
        expect_outputs(IN_RESET, "reset, clocked");

        // the park powers and zeroes the analog part, and a wake asked during it starts on its last cycle
        release_reset();
        park_wake(1'b1, "park wake");

        // plain decisions of both signs
        decision(1'b1, "detect");
        decision(1'b0, "no detect");

        // an abort at every edge of the wake, each followed at once by a clean wake
        for (int seen = 1; seen <= DECIDE; seen++) abort(seen, 1'(seen % 2));

        // reset in each phase
        reset_in_wake(1);
        reset_in_wake(CLAMP);
        reset_in_wake(ZERO + 1);
        reset_in_wake(TRACK);
        reset_in_wake(TRACK + 1);

        // a later reset parks again; enable raised and dropped inside the park starts nothing
        rst_n = 1'b0;
        #1 expect_outputs(IN_RESET, "second reset");
        release_reset();
        for (int cycle = 3; cycle < PARK + 2; cycle++) begin
            after_rise();
            expect_outputs(PARKED, "second park");
            if (cycle == 6) #2 en = 1'b1;
            if (cycle == 9) #2 en = 1'b0;
        end
        after_rise();
        expect_outputs(VG_ONLY, "second park over, vg driver one cycle longer");
        after_rise();
        expect_outputs(DOWN, "second park over");
        repeat (5) begin
            after_rise();
            expect_outputs(DOWN, "second park over, idle");
        end

        // an abort in the zero phase of a wake that started from the park
        rst_n = 1'b0;
        #1 expect_outputs(IN_RESET, "third reset");
        release_reset();
        din = 1'b1;
        after_rise();
        expect_outputs(PARKED, "third park");
        set_enable(1'b1);
        for (int edges = 0; !track && edges < PARK + 10; edges++) after_rise();
        expect_outputs(wake_levels(0, 1'b0, 1'b1), "third park wake c0");
        after_rise();
        expect_outputs(wake_levels(1, 1'b0, 1'b1), "third park wake c1");
        #2 en = 1'b0;
        after_rise();
        expect_outputs(VG_ONLY, "third park wake aborted");
        after_rise();
        expect_outputs(DOWN, "third park wake aborted, vg off");
        decision(1'b0, "after the park wake abort");

        failures--;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
