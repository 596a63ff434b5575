* trim at midscale through kit buffers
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
