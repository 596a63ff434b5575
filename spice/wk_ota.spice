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
XCA g VCP fa VDDA sg13_hv_pmos w=25u l=1u $ 1.4 times the unit density
XCB OUT VCP fb VDDA sg13_hv_pmos w=25u l=1u

* wide-swing mirror
XNCA g VCN ma VSS sg13_hv_nmos w=10u l=1u $ 2.5 vcn units
XNCB OUT VCN mb VSS sg13_hv_nmos w=10u l=1u
XNMA ma g ms VSS sg13_hv_nmos w=5u l=1u $ short and narrow, the mirror pole limits the margin
XNMB mb g ms VSS sg13_hv_nmos w=5u l=1u
XNS ms PON VSS VSS sg13_hv_nmos w=30u l=0.45u $ shared, so the mirror stays matched

* output capacitor, keeps the margin with the hold switch open
XCC OUT VSS cap_cmim w=17u l=17u $ 0.43 pF

Cw_tail tail VSS 5f
Cw_ts ts VSS 2f
Cw_ps ps VSS 5f
Cw_fa fa VSS 5f
Cw_fb fb VSS 5f
Cw_g g VSS 3f
Cw_ma ma VSS 2f
Cw_mb mb VSS 2f
Cw_ms ms VSS 2f
Cw_OUT OUT VSS 5f
.ends wk_ota
