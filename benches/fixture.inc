.include benches/ramp.inc

* ip with its sequencer
XDUT vdda vddd 0 rxp rxn ibias pon track strobe vgen trim3 trim2 trim1 trim0 dout wacten
XSEQ vddd 0 clk rst_n en dout pon track strobe vgen det valid wk_sequencer

* The clock reaches only the cosimulated sequencer, so it comes through 50 ohm without a kit
* buffer, whose edges cost two thirds of the chain's run time. Enable and trim go through kit
* buffers. The deck drives clk_src, en_src and amp.
RCLK clk_src clk 50
XBEN en en_src vddd 0 sg13g2_buf_1
VT3 trim3_src 0 {vddd}
VT2 trim2_src 0 0
VT1 trim1_src 0 0
VT0 trim0_src 0 0
XBT3 trim3 trim3_src vddd 0 sg13g2_buf_1
XBT2 trim2 trim2_src vddd 0 sg13g2_buf_1
XBT1 trim1 trim1_src vddd 0 sg13g2_buf_1
XBT0 trim0 trim0_src vddd 0 sg13g2_buf_1

* 200 MHz burst with 300 ps edges (10 to 90%), v(amp) in volts peak-to-peak differential, 50 ohm a side
BSRCP srcp 0 V = 1.2 + 0.25*v(amp)*tanh(5.8283*sin(2*pi*200e6*time))
BSRCN srcn 0 V = 1.2 - 0.25*v(amp)*tanh(5.8283*sin(2*pi*200e6*time))
RSRCP srcp rxp 50
RSRCN srcn rxn 50
