.subckt wk_ota VDDA VSS INP INN OUT VBN VBP VCN VCP PON PONB

* input pair, 16 instances a side for matching
XMA1 fa INP tail VSS sg13_hv_nmos w=1u l=4u $ 64 um2 a side for offset
XMA2 fa INP tail VSS sg13_hv_nmos w=1u l=4u
XMA3 fa INP tail VSS sg13_hv_nmos w=1u l=4u
XMA4 fa INP tail VSS sg13_hv_nmos w=1u l=4u
XMA5 fa INP tail VSS sg13_hv_nmos w=1u l=4u
XMA6 fa INP tail VSS sg13_hv_nmos w=1u l=4u
XMA7 fa INP tail VSS sg13_hv_nmos w=1u l=4u
XMA8 fa INP tail VSS sg13_hv_nmos w=1u l=4u
XMA9 fa INP tail VSS sg13_hv_nmos w=1u l=4u
XMA10 fa INP tail VSS sg13_hv_nmos w=1u l=4u
XMA11 fa INP tail VSS sg13_hv_nmos w=1u l=4u
XMA12 fa INP tail VSS sg13_hv_nmos w=1u l=4u
XMA13 fa INP tail VSS sg13_hv_nmos w=1u l=4u
XMA14 fa INP tail VSS sg13_hv_nmos w=1u l=4u
XMA15 fa INP tail VSS sg13_hv_nmos w=1u l=4u
XMA16 fa INP tail VSS sg13_hv_nmos w=1u l=4u
XMB1 fb INN tail VSS sg13_hv_nmos w=1u l=4u
XMB2 fb INN tail VSS sg13_hv_nmos w=1u l=4u
XMB3 fb INN tail VSS sg13_hv_nmos w=1u l=4u
XMB4 fb INN tail VSS sg13_hv_nmos w=1u l=4u
XMB5 fb INN tail VSS sg13_hv_nmos w=1u l=4u
XMB6 fb INN tail VSS sg13_hv_nmos w=1u l=4u
XMB7 fb INN tail VSS sg13_hv_nmos w=1u l=4u
XMB8 fb INN tail VSS sg13_hv_nmos w=1u l=4u
XMB9 fb INN tail VSS sg13_hv_nmos w=1u l=4u
XMB10 fb INN tail VSS sg13_hv_nmos w=1u l=4u
XMB11 fb INN tail VSS sg13_hv_nmos w=1u l=4u
XMB12 fb INN tail VSS sg13_hv_nmos w=1u l=4u
XMB13 fb INN tail VSS sg13_hv_nmos w=1u l=4u
XMB14 fb INN tail VSS sg13_hv_nmos w=1u l=4u
XMB15 fb INN tail VSS sg13_hv_nmos w=1u l=4u
XMB16 fb INN tail VSS sg13_hv_nmos w=1u l=4u

* tail, seven vbn units
XT1 ts VBN VSS VSS sg13_hv_nmos w=4u l=2u $ 70 uA sets the slew
XT2 ts VBN VSS VSS sg13_hv_nmos w=4u l=2u
XT3 ts VBN VSS VSS sg13_hv_nmos w=4u l=2u
XT4 ts VBN VSS VSS sg13_hv_nmos w=4u l=2u
XT5 ts VBN VSS VSS sg13_hv_nmos w=4u l=2u
XT6 ts VBN VSS VSS sg13_hv_nmos w=4u l=2u
XT7 ts VBN VSS VSS sg13_hv_nmos w=4u l=2u
XTS tail PON ts VSS sg13_hv_nmos w=14u l=0.45u $ 2 um a uA

* folding sources, seven vbp units a side
XPS ps PONB VDDA VDDA sg13_hv_pmos w=140u l=0.45u $ 1 um a uA
XFA1 fa VBP ps VDDA sg13_hv_pmos w=10u l=2u $ 70 uA, no less than the tail
XFA2 fa VBP ps VDDA sg13_hv_pmos w=10u l=2u
XFA3 fa VBP ps VDDA sg13_hv_pmos w=10u l=2u
XFA4 fa VBP ps VDDA sg13_hv_pmos w=10u l=2u
XFA5 fa VBP ps VDDA sg13_hv_pmos w=10u l=2u
XFA6 fa VBP ps VDDA sg13_hv_pmos w=10u l=2u
XFA7 fa VBP ps VDDA sg13_hv_pmos w=10u l=2u
XFB1 fb VBP ps VDDA sg13_hv_pmos w=10u l=2u
XFB2 fb VBP ps VDDA sg13_hv_pmos w=10u l=2u
XFB3 fb VBP ps VDDA sg13_hv_pmos w=10u l=2u
XFB4 fb VBP ps VDDA sg13_hv_pmos w=10u l=2u
XFB5 fb VBP ps VDDA sg13_hv_pmos w=10u l=2u
XFB6 fb VBP ps VDDA sg13_hv_pmos w=10u l=2u
XFB7 fb VBP ps VDDA sg13_hv_pmos w=10u l=2u

* folded cascodes, 35 uA each
XCA g VCP fa VDDA sg13_hv_pmos w=12.5u l=0.5u $ short, keeps the fold pole above 200 mhz
XCB OUT VCP fb VDDA sg13_hv_pmos w=12.5u l=0.5u

* mirror cascodes, wide so that ma sits near 0.4 V under VCN
XNCA1 g VCN ma VSS sg13_hv_nmos w=5u l=1u
XNCA2 g VCN ma VSS sg13_hv_nmos w=5u l=1u
XNCA3 g VCN ma VSS sg13_hv_nmos w=5u l=1u
XNCA4 g VCN ma VSS sg13_hv_nmos w=5u l=1u
XNCA5 g VCN ma VSS sg13_hv_nmos w=5u l=1u
XNCA6 g VCN ma VSS sg13_hv_nmos w=5u l=1u
XNCA7 g VCN ma VSS sg13_hv_nmos w=5u l=1u
XNCA8 g VCN ma VSS sg13_hv_nmos w=5u l=1u
XNCB1 OUT VCN mb VSS sg13_hv_nmos w=5u l=1u
XNCB2 OUT VCN mb VSS sg13_hv_nmos w=5u l=1u
XNCB3 OUT VCN mb VSS sg13_hv_nmos w=5u l=1u
XNCB4 OUT VCN mb VSS sg13_hv_nmos w=5u l=1u
XNCB5 OUT VCN mb VSS sg13_hv_nmos w=5u l=1u
XNCB6 OUT VCN mb VSS sg13_hv_nmos w=5u l=1u
XNCB7 OUT VCN mb VSS sg13_hv_nmos w=5u l=1u
XNCB8 OUT VCN mb VSS sg13_hv_nmos w=5u l=1u

* wide-swing mirror, 32 um2 a side at a low gm/I for offset
* it runs at the edge of triode, so its current also follows the cascodes' vt, which is why they are arrays too
XNMA1 ma g ms VSS sg13_hv_nmos w=1u l=4u
XNMA2 ma g ms VSS sg13_hv_nmos w=1u l=4u
XNMA3 ma g ms VSS sg13_hv_nmos w=1u l=4u
XNMA4 ma g ms VSS sg13_hv_nmos w=1u l=4u
XNMA5 ma g ms VSS sg13_hv_nmos w=1u l=4u
XNMA6 ma g ms VSS sg13_hv_nmos w=1u l=4u
XNMA7 ma g ms VSS sg13_hv_nmos w=1u l=4u
XNMA8 ma g ms VSS sg13_hv_nmos w=1u l=4u
XNMB1 mb g ms VSS sg13_hv_nmos w=1u l=4u
XNMB2 mb g ms VSS sg13_hv_nmos w=1u l=4u
XNMB3 mb g ms VSS sg13_hv_nmos w=1u l=4u
XNMB4 mb g ms VSS sg13_hv_nmos w=1u l=4u
XNMB5 mb g ms VSS sg13_hv_nmos w=1u l=4u
XNMB6 mb g ms VSS sg13_hv_nmos w=1u l=4u
XNMB7 mb g ms VSS sg13_hv_nmos w=1u l=4u
XNMB8 mb g ms VSS sg13_hv_nmos w=1u l=4u
XNS ms PON VSS VSS sg13_hv_nmos w=30u l=0.45u $ shared, so the mirror stays matched

* output pull-down in power-down
* the switches above leave OUT between off stacks, whose leakage lifts it to VDDA within milliseconds
* at 85 C; held at VSS, every wake starts its slew from one level, whatever the sleep's length
XPD OUT PONB VSS VSS sg13_hv_nmos w=1u l=0.45u $ sinks under 1 nA of leakage at fast, off when powered

* output load with a series zero
* the mirror pole and the drawn wiring cost about 20 degrees, and a zero near 65 mhz gives them back without a larger capacitor
XRZ OUT oz VSS rppd w=1u l=22u $ about 5.8 kohm
XCC oz VSS cap_cmim w=17u l=17u $ 0.43 pF

Cw_tail tail VSS 5f
Cw_ts ts VSS 2f
Cw_ps ps VSS 5f
Cw_fa fa VSS 5f
Cw_fb fb VSS 5f
Cw_g g VSS 8f
Cw_ma ma VSS 4f
Cw_mb mb VSS 4f
Cw_ms ms VSS 5f
Cw_OUT OUT VSS 5f
Cw_oz oz VSS 2f
.ends wk_ota
