`timescale 1ns / 1ps

module seq_tb;

    localparam int PARK = 20;

    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b0;
    logic din = 1'b0;
    logic pon, track, strobe, vgen, det, valid;
    int   failures = 0;
    int   checks = 0;

    wk_seq #(.PARK_CYCLES(PARK)) dut (.*);

    always #5 clk = ~clk;

    // expected levels of pon track strobe vgen det valid
    task automatic expect_outputs(logic [5:0] expected, string when);
        logic [5:0] actual;
        actual = {pon, track, strobe, vgen, det, valid};
        checks++;
        if (actual !== expected) begin
            failures++;
            $display("FAIL %s at %0t: pon track strobe vgen det valid = %b, expected %b",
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

    // a whole decision from the edge that sees enable high
    task automatic decision(logic decision_in, string name);
        din = decision_in;
        set_enable(1'b1);
        after_rise();
        expect_outputs(6'b110100, {name, " c0"});
        for (int cycle = 1; cycle <= 5; cycle++) begin
            after_rise();
            expect_outputs(6'b110100, {name, " settling"});
        end
        after_rise();
        expect_outputs(6'b100100, {name, " c6 track open"});
        #5 expect_outputs(6'b101100, {name, " c6 strobe"});
        after_rise();
        expect_outputs(6'b101100, {name, " c7"});
        after_rise();
        expect_outputs({4'b0001, decision_in, 1'b1}, {name, " c8 capture"});
        after_rise();
        expect_outputs({4'b0000, decision_in, 1'b1}, {name, " c9 vg off"});
        // held while enable stays high, with no new wake
        repeat (12) begin
            after_rise();
            expect_outputs({4'b0000, decision_in, 1'b1}, {name, " held"});
        end
        set_enable(1'b0);
        #2 expect_outputs({4'b0000, decision_in, 1'b1}, {name, " enable low, before the edge"});
        after_rise();
        expect_outputs(6'b000000, {name, " cleared"});
    endtask

    initial begin
        // reset: everything powered down
        #1 rst_n = 1'b0;
        #1 expect_outputs(6'b000000, "reset");
        repeat (3) after_rise();
        expect_outputs(6'b000000, "reset, clocked");

        // the park powers the analog part, and a wake asked during it starts on its last cycle
        @(negedge clk) rst_n = 1'b1;
        din = 1'b1;
        begin : park_wake
            int vgen_edges;
            int waited;
            vgen_edges = 0;
            waited = 0;
            while (!vgen && waited < 10) begin
                after_rise();
                waited++;
            end
            if (!vgen) begin
                failures++;
                $display("FAIL vgen did not rise after reset");
            end
            expect_outputs(6'b100100, "park");
            set_enable(1'b1);
            while (!track && vgen_edges < PARK + 10) begin
                after_rise();
                vgen_edges++;
                if (!(pon && vgen) || strobe) begin
                    failures++;
                    $display("FAIL pon or vgen dropped, or strobe rose, during park at %0t", $time);
                end
            end
            checks++;
            // enable rose one edge into park, and the wake starts on the last park cycle
            if (vgen_edges != PARK - 2) begin
                failures++;
                $display("FAIL wake started %0d edges after the request, expected %0d", vgen_edges, PARK - 2);
            end
            expect_outputs(6'b110100, "park wake c0");
            repeat (8) after_rise();
            expect_outputs(6'b000111, "park wake capture");
            set_enable(1'b0);
            after_rise();
            expect_outputs(6'b000000, "park wake cleared");
        end

        // plain decisions of both signs
        decision(1'b1, "detect");
        decision(1'b0, "no detect");

        // abort in settling
        din = 1'b1;
        set_enable(1'b1);
        repeat (3) after_rise();
        expect_outputs(6'b110100, "abort before");
        #2 en = 1'b0;
        after_rise();
        expect_outputs(6'b000100, "abort powers down");
        after_rise();
        expect_outputs(6'b000000, "abort vg off");
        repeat (10) begin
            after_rise();
            expect_outputs(6'b000000, "abort stays down");
        end

        // abort while the latch evaluates
        set_enable(1'b1);
        repeat (7) after_rise();
        #5 expect_outputs(6'b101100, "late abort before");
        #2 en = 1'b0;
        after_rise();
        expect_outputs(6'b000100, "late abort powers down");
        after_rise();
        expect_outputs(6'b000000, "late abort vg off");

        // a new rising edge right after an abort starts a new decision
        decision(1'b1, "after abort");

        // park runs once a reset, so a later reset parks again
        rst_n = 1'b0;
        #1 expect_outputs(6'b000000, "second reset");
        @(negedge clk) rst_n = 1'b1;
        repeat (3) after_rise();
        expect_outputs(6'b100100, "second park");
        repeat (PARK - 1) after_rise();
        expect_outputs(6'b000100, "second park, vg driver one cycle longer");
        after_rise();
        expect_outputs(6'b000000, "second park over");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
