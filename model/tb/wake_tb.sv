`timescale 1ns / 1ps

module wake_tb;

    import wk_model_pkg::*;

    // same schedule as the transistor wake deck
    localparam real RELEASE_NS = 175.5;
    localparam real WAKE1_NS   = 1168.0;
    localparam real ENABLE_NS  = 170.0;
    localparam real WAKE2_NS   = WAKE1_NS + ENABLE_NS + 300.0;
    localparam real LEAD_NS    = 30.0;
    localparam real TAIL_NS    = 130.0;
    localparam real RECORD_NS  = 1000.0;
    localparam real END_NS     = 1860.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       dout;
    logic       pon, track, strobe, vgen, zero, clamp, park, det, valid;
    logic [3:0] trim = 4'b1000;
    real        amplitude_mvppd = 0.0;
    int         table_file;

    wk_seq sequencer (.clk, .rst_n, .en, .din(dout), .pon, .track, .strobe, .vgen, .zero, .clamp, .park, .det, .valid);
    wacten_model dut (.pon, .track, .strobe, .vgen, .zero, .clamp, .park, .trim, .dout, .amplitude_mvppd);

    // 100 MHz, first rising edge at 5 ns
    initial begin
        #5;
        forever begin
            clk = 1'b1;
            #5 clk = 1'b0;
            #5;
        end
    end

    task automatic wake(real start_ns, real mvppd);
        #(start_ns - LEAD_NS - $realtime) amplitude_mvppd = mvppd;
        #(LEAD_NS) en = 1'b1;
        #(TAIL_NS) amplitude_mvppd = 0.0;
        #(ENABLE_NS - TAIL_NS) en = 1'b0;
    endtask

    initial begin
        #(RELEASE_NS) rst_n = 1'b1;
        wake(WAKE1_NS, 100.0);
        wake(WAKE2_NS, 30.0);
    end

    // record in the layout of an ngspice wrdata file, amplitude in volts
    initial begin
        table_file = $fopen("model_wake.txt", "w");
        $fdisplay(table_file, "time en valid det track zero amp margin env thr env_z thr_z env_held thr_held");
        #(RECORD_NS);
        while ($realtime < END_NS) begin
            $fdisplay(table_file, "%.6e %0d %0d %0d %0d %0d %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e",
                      $realtime * 1e-9, en, valid, det, track, zero, amplitude_mvppd * 1e-3,
                      dut.env_held - dut.thr_held, dut.env, dut.thr, dut.env_z, dut.thr_z,
                      dut.env_held, dut.thr_held);
            #0.1;
        end
        $fclose(table_file);
        $finish;
    end

endmodule
