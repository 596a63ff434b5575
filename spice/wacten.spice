.subckt wacten VDDA VDDD VSS RXP RXN IBIAS PON TRACK STROBE VGEN ZERO CLAMP PARK TRIM3 TRIM2 TRIM1 TRIM0 DOUT

* level shifters up
XUP_PON VDDA VDDD VSS PON pon_h pon_hb wk_lsup
XUP_TRACK VDDA VDDD VSS TRACK track_h track_hb wk_lsup
XUP_STROBE VDDA VDDD VSS STROBE strobe_h strobe_hb wk_lsup
XUP_VGEN VDDA VDDD VSS VGEN vgen_h vgen_hb wk_lsup
XUP_ZERO VDDA VDDD VSS ZERO zero_h zero_hb wk_lsup
XUP_CLAMP VDDA VDDD VSS CLAMP clamp_h clamp_hb wk_lsup
XUP_PARK VDDA VDDD VSS PARK park_h park_hb wk_lsup
XUP_TRIM3 VDDA VDDD VSS TRIM3 trim3_h trim3_hb wk_lsup
XUP_TRIM2 VDDA VDDD VSS TRIM2 trim2_h trim2_hb wk_lsup
XUP_TRIM1 VDDA VDDD VSS TRIM1 trim1_h trim1_hb wk_lsup
XUP_TRIM0 VDDA VDDD VSS TRIM0 trim0_h trim0_hb wk_lsup

* bias
XBIAS VDDA VSS IBIAS vbn vbp vcn vcp vcasc pon_h pon_hb vgen_h vgen_hb wk_bias
XVG VDDA VSS vbn vg park_h park_hb wk_vg

* gate networks, main and replica, the replica's plates on ground
XIN_MAIN RXP RXN gp_main gn_main vg vg zero_h zero_hb VDDA VSS wk_input
XIN_REP VSS VSS gp_rep gn_rep tp tn zero_h zero_hb VDDA VSS wk_input rb_l=0.55u
XLADDER VDDA VSS vg tp tn vbp vbn pon_h pon_hb trim3_h trim2_h trim1_h trim0_h trim3_hb trim2_hb trim1_hb trim0_hb wk_ladder

* rectifiers
XRECT_MAIN VDDA VSS gp_main gn_main env vcasc vbn pon_h pon_hb wk_rect
XRECT_REP VDDA VSS gp_rep gn_rep thr vcasc vbn pon_h pon_hb wk_rect

* zero-phase storage
XSTORE VDDA VSS env thr env_z thr_z clamp_h clamp_hb pon_h pon_hb wk_store

* envelope hold
XOTA_ENV VDDA VSS env_z env_f env_f vbn vbp vcn vcp pon_h pon_hb wk_ota
XOTA_THR VDDA VSS thr_z thr_f thr_f vbn vbp vcn vcp pon_h pon_hb wk_ota
XHOLD_ENV VDDA VSS env_f env_held track_h track_hb wk_hold
XHOLD_THR VDDA VSS thr_f thr_held track_h track_hb wk_hold

* decision
XLATCH VDDA VSS env_held thr_held strobe_h strobe_hb dec_h wk_latch
XDOWN VDDD VSS dec_h DOUT wk_lsdn

* wire load estimates, about 0.1 fF per um of route
Cw_vg vg VSS 25f
Cw_tp tp VSS 5f
Cw_tn tn VSS 5f
Cw_vbn vbn VSS 20f
Cw_vbp vbp VSS 30f
Cw_vcn vcn VSS 10f
Cw_vcp vcp VSS 10f
Cw_vcasc vcasc VSS 10f
Cw_env env VSS 8f
Cw_thr thr VSS 8f
Cw_env_z env_z VSS 5f
Cw_thr_z thr_z VSS 5f
Cw_env_f env_f VSS 5f
Cw_thr_f thr_f VSS 5f
Cw_env_held env_held VSS 4f
Cw_thr_held thr_held VSS 4f
Cw_pon_h pon_h VSS 40f
Cw_pon_hb pon_hb VSS 40f
Cw_track_h track_h VSS 10f
Cw_track_hb track_hb VSS 10f
Cw_strobe_h strobe_h VSS 5f
Cw_strobe_hb strobe_hb VSS 5f
Cw_vgen_h vgen_h VSS 5f
Cw_vgen_hb vgen_hb VSS 5f
Cw_zero_h zero_h VSS 30f
Cw_zero_hb zero_hb VSS 30f
Cw_clamp_h clamp_h VSS 10f
Cw_clamp_hb clamp_hb VSS 10f
Cw_park_h park_h VSS 5f
Cw_park_hb park_hb VSS 5f
Cw_dec_h dec_h VSS 5f
.ends wacten
