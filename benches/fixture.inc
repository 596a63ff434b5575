.include benches/ramp.inc

* KLU factors and solves the whole top in about half the time of the default solver
.options klu

* ip with its sequencer
XDUT vdda vddd 0 rxp rxn ibias pon track strobe vgen zero clamp park trim3 trim2 trim1 trim0 dout wacten
XSEQ vddd 0 clk rst_n en dout pon track strobe vgen zero clamp park det valid wk_sequencer

* The clock reaches only the cosimulated sequencer, so it comes through 50 ohm without a kit
* buffer, whose edges cost two thirds of the chain's run time. Enable goes through a kit buffer,
* and trim and the burst come from benches/inputs.inc. The deck drives clk_src, en_src and amp.
RCLK clk_src clk 50
XBEN en en_src vddd 0 sg13g2_buf_1
.include benches/inputs.inc
