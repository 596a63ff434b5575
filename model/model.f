// the builds pass -Wno-fatal, which would leave wk_seq's phase order check a warning
-Werror-USERFATAL
wk_model_pkg.sv
wk_shift_model.sv
wk_rect_model.sv
wk_store_model.sv
wk_replica_model.sv
wk_follower_model.sv
wk_latch_model.sv
wacten_model.sv
../rtl/wk_seq.sv
