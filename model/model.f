wk_model_pkg.sv
wk_shift_model.sv
wk_rect_model.sv
wk_replica_model.sv
wk_follower_model.sv
wk_latch_model.sv
wacten_model.sv
../rtl/wk_seq.sv
