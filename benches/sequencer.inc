.subckt wk_sequencer VDDD VSS CLK RST_N EN DIN PON TRACK STROBE VGEN ZERO CLAMP PARK DET VALID
XLOGIC VDDD VSS CLK RST_N EN DIN pon_d track_d strobe_d vgen_d zero_d clamp_d park_d det_d valid_d wk_sequencer_logic
XPINS VDDD VSS pon_d track_d strobe_d vgen_d zero_d clamp_d park_d det_d valid_d PON TRACK STROBE VGEN ZERO CLAMP PARK DET VALID wk_sequencer_pins
.ends wk_sequencer

* the sequencer's logic, its outputs digital nodes
.subckt wk_sequencer_logic VDDD VSS CLK RST_N EN DIN pon_d track_d strobe_d vgen_d zero_d clamp_d park_d det_d valid_d

* pins to logic, one threshold so that no edge passes through an unknown state
AIN [CLK RST_N EN DIN] [clk_d rst_n_d en_d din_d] wk_seq_in
.model wk_seq_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p

* the sequencer, compiled by iverilog into build/cosim/wk_seq.vvp
ASEQ [clk_d rst_n_d en_d din_d] [pon_d track_d strobe_d vgen_d zero_d clamp_d park_d det_d valid_d] wk_seq_logic
.model wk_seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wk_seq.vvp"] delay=200p
.ends wk_sequencer_logic

* logic to pins, through kit buffers so that no bridge drives an analog pin
.subckt wk_sequencer_pins VDDD VSS pon_d track_d strobe_d vgen_d zero_d clamp_d park_d det_d valid_d PON TRACK STROBE VGEN ZERO CLAMP PARK DET VALID
AOUT [pon_d track_d strobe_d vgen_d zero_d clamp_d park_d det_d valid_d] [pon_a track_a strobe_a vgen_a zero_a clamp_a park_a det_a valid_a] wk_seq_out
.model wk_seq_out dac_bridge out_low=0 out_high={vddd} t_rise=150p t_fall=150p
XBPON PON pon_a VDDD VSS sg13g2_buf_1
XBTRACK TRACK track_a VDDD VSS sg13g2_buf_1
XBSTROBE STROBE strobe_a VDDD VSS sg13g2_buf_1
XBVGEN VGEN vgen_a VDDD VSS sg13g2_buf_1
XBZERO ZERO zero_a VDDD VSS sg13g2_buf_1
XBCLAMP CLAMP clamp_a VDDD VSS sg13g2_buf_1
XBPARK PARK park_a VDDD VSS sg13g2_buf_1
XBDET DET det_a VDDD VSS sg13g2_buf_1
XBVALID VALID valid_a VDDD VSS sg13g2_buf_1

Cw_pon_a pon_a VSS 2f
Cw_track_a track_a VSS 2f
Cw_strobe_a strobe_a VSS 2f
Cw_vgen_a vgen_a VSS 2f
Cw_zero_a zero_a VSS 2f
Cw_clamp_a clamp_a VSS 2f
Cw_park_a park_a VSS 2f
Cw_det_a det_a VSS 2f
Cw_valid_a valid_a VSS 2f
.ends wk_sequencer_pins
