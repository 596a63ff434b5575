`timescale 1ns / 1ps

module reset_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'bx;
    logic din = 1'bx;
    logic pon, track, strobe, vgen, zero, clamp, park, det, valid;
    int   checks = 0;

    // counts as failed until the run reaches its end
    int   unknown = 1;

    wk_seq #(.PARK_CYCLES(16)) dut (.*);

    always #5 clk = ~clk;

    task automatic look(string when);
        logic [8:0] outputs;
        outputs = {pon, track, strobe, vgen, zero, clamp, park, det, valid};
        checks++;
        if ($isunknown(outputs)) begin
            unknown++;
            $display("unknown output %b (pon track strobe vgen zero clamp park det valid) %s at %0t", outputs, when, $time);
        end
    endtask

    initial begin
        // reset from power-up with unknown inputs and no clock edge yet
        #1 rst_n = 1'b0;
        #1 look("before any clock edge");

        repeat (4) begin
            @(posedge clk) #1 look("in reset");
            @(negedge clk) #1 look("in reset");
        end

        // release with unknown inputs still, then drive them
        #2 rst_n = 1'b1;
        repeat (4) begin
            @(posedge clk) #1 look("after release");
            @(negedge clk) #1 look("after release");
        end
        @(posedge clk) #3 begin en = 1'b1; din = 1'b1; end

        // the wake starts on the park's last cycle and decides 13 cycles later
        repeat (48) begin
            @(posedge clk) #1 look("wake");
            @(negedge clk) #1 look("wake");
        end

        // reset again in the middle of a decision, as track falls
        @(posedge clk) #3 en = 1'b0;
        @(posedge clk) #3 en = 1'b1;
        repeat (12) @(posedge clk);
        #2 rst_n = 1'b0;
        #1 look("reset asserted mid-sequence");
        if (pon || track || strobe || vgen || zero || clamp || det || valid || !park) begin
            unknown++;
            $display("outputs not cleared by reset, or park not restarted, at %0t", $time);
        end
        repeat (3) @(posedge clk) #1 look("in reset");

        unknown--;
        $display("checks = %0d", checks);
        $display("x_outputs = %0d", unknown);
        $finish;
    end

endmodule
