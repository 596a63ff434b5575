# wk_bias: joining IBIAS to VBN

IBIAS and VBN are separate pins, so the cell needs an element between them. An rppd resistor there carries no DC current, and with it the operating point failed to converge in a bench without the VBN loads: VBN was left at an absurd value and every line followed. The resistor was replaced by an always-on sg13_hv_nmos (gate at VDDA), which carries no DC current either and converges.
