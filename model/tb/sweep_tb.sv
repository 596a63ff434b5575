`timescale 1ns / 1ps

module sweep_tb;

    localparam int  PARK_CYCLES = 96;
    localparam real STEP_MVPPD  = 5.0;
    localparam real TOP_MVPPD   = 200.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       dout;
    logic       pon, track, strobe, vgen, zero, clamp, park, det, valid;
    logic [3:0] trim = 4'b1000;
    real        amplitude_mvppd = 0.0;

    wk_seq #(.PARK_CYCLES(PARK_CYCLES)) sequencer (.clk, .rst_n, .en, .din(dout), .pon, .track, .strobe, .vgen, .zero, .clamp, .park, .det, .valid);
    wacten_model dut (.pon, .track, .strobe, .vgen, .zero, .clamp, .park, .trim, .dout, .amplitude_mvppd);

    always #5 clk = ~clk;

    // one wake, with the held nodes read 4 ns after the hold opens
    task automatic wake(real mvppd, output logic decision, output real env_held, output real thr_held);
        int waited;
        amplitude_mvppd = mvppd;
        @(posedge clk) #3 en = 1'b1;
        @(negedge track);
        #4;
        env_held = dut.env_held;
        thr_held = dut.thr_held;
        waited = 0;
        while (!valid && waited < 20) begin
            @(posedge clk) #1;
            waited++;
        end
        if (!valid) $fatal(1, "no VALID in the wake at %.1f mVppd", mvppd);
        decision = det;
        amplitude_mvppd = 0.0;
        @(posedge clk) #3 en = 1'b0;
        repeat (30) @(posedge clk);
    endtask

    initial begin
        logic decision;
        real  env_held, thr_held, quiet;

        #15.5 rst_n = 1'b1;
        repeat (PARK_CYCLES + 10) @(posedge clk);

        for (int step = 0; step <= int'(TOP_MVPPD / STEP_MVPPD); step++) begin
            wake(step * STEP_MVPPD, decision, env_held, thr_held);
            $display("amplitude_mvppd = %.1f det = %0d margin_mv = %.2f", step * STEP_MVPPD, decision, (env_held - thr_held) * 1e3);
        end

        for (int code = 0; code < 16; code++) begin
            trim = 4'(code);
            wake(0.0, decision, quiet, thr_held);
            $display("trim = %0d thr_mv = %.2f", code, (thr_held - quiet) * 1e3);
        end
        $finish;
    end

endmodule
