`timescale 1ns / 1ps

module wacten_model (
    input  logic       pon,
    input  logic       track,
    input  logic       strobe,
    input  logic       vgen,
    input  logic       zero,
    input  logic       clamp,
    input  logic       park,
    input  logic [3:0] trim,
    output logic       dout,
    input  real        amplitude_mvppd
);

    // vgen and park are taken from the sequencer but not modelled
    logic pon_h, track_h, strobe_h, zero_h, clamp_h, dec_h;
    real  amplitude, env, thr, env_z, thr_z, env_held, thr_held;

    assign amplitude = amplitude_mvppd * 1e-3;

    // level shifters up and down
    wk_shift_model #(.DELAY("lsup_delay_ns")) up_pon    (.in(pon),    .out(pon_h));
    wk_shift_model #(.DELAY("lsup_delay_ns")) up_track  (.in(track),  .out(track_h));
    wk_shift_model #(.DELAY("lsup_delay_ns")) up_strobe (.in(strobe), .out(strobe_h));
    wk_shift_model #(.DELAY("lsup_delay_ns")) up_zero   (.in(zero),   .out(zero_h));
    wk_shift_model #(.DELAY("lsup_delay_ns")) up_clamp  (.in(clamp),  .out(clamp_h));
    wk_shift_model #(.DELAY("lsdn_delay_ns")) down      (.in(dec_h),  .out(dout));

    // rectifiers
    wk_rect_model    rect_main (.pon(pon_h), .zero(zero_h), .amplitude(amplitude), .env(env));
    wk_replica_model rect_rep  (.pon(pon_h), .zero(zero_h), .trim(trim), .thr(thr));

    // zero-phase storage
    wk_store_model store_env (.clamp(clamp_h), .in(env), .out(env_z));
    wk_store_model store_thr (.clamp(clamp_h), .in(thr), .out(thr_z));

    // envelope hold
    wk_follower_model follower_env (.pon(pon_h), .track(track_h), .in(env_z), .held(env_held));
    wk_follower_model follower_thr (.pon(pon_h), .track(track_h), .in(thr_z), .held(thr_held));

    // decision
    wk_latch_model latch (.strobe(strobe_h), .inp(env_held), .inn(thr_held), .q(dec_h));

endmodule
