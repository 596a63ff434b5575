* typed out by spice/wk_ladder.py
.subckt wk_ladder VDDA VSS VG TP TN VBP VBN PON PONB TRIM3 TRIM2 TRIM1 TRIM0 TRIM3B TRIM2B TRIM1B TRIM0B

* string current, four units a side
XSP SP PONB VDDA VDDA sg13_hv_pmos w=40u l=0.45u $ 1 um a ua
XP1 U15 VBP SP VDDA sg13_hv_pmos w=10u l=2u
XP2 U15 VBP SP VDDA sg13_hv_pmos w=10u l=2u
XP3 U15 VBP SP VDDA sg13_hv_pmos w=10u l=2u
XP4 U15 VBP SP VDDA sg13_hv_pmos w=10u l=2u
* The string hangs on VG, whose only return is its 0.3 uA element, so the push must
* equal the pull. The pull sinks run at a higher drain voltage than the VBN reference,
* and this sliver makes up their extra 1.1 uA at typical.
XP5 U15 VBP SP VDDA sg13_hv_pmos w=1.1u l=2u
XSN SN PON VSS VSS sg13_hv_nmos w=10u l=0.45u $ a few mv at 40 ua
XN1 L15 VBN SN VSS sg13_hv_nmos w=4u l=2u
XN2 L15 VBN SN VSS sg13_hv_nmos w=4u l=2u
XN3 L15 VBN SN VSS sg13_hv_nmos w=4u l=2u
XN4 L15 VBN SN VSS sg13_hv_nmos w=4u l=2u

* Each tap sits at the square root of its share of the step above or below VG,
* from 9% at code 0 in steps of 3.875%.
* upper string
XRU0 VG U0 VSS rppd w=20u l=11.27u $ 150 ohm
XRU1 U0 U1 VSS rppd w=20u l=1.99u $ 29 ohm
XRU2 U1 U2 VSS rppd w=20u l=1.67u
XRU3 U2 U3 VSS rppd w=20u l=1.46u
XRU4 U3 U4 VSS rppd w=20u l=1.30u
XRU5 U4 U5 VSS rppd w=20u l=1.18u
XRU6 U5 U6 VSS rppd w=20u l=1.09u
XRU7 U6 U7 VSS rppd w=20u l=1.01u
XRU8 U7 U8 VSS rppd w=20u l=0.94u
XRU9 U8 U9 VSS rppd w=20u l=0.88u
XRU10 U9 U10 VSS rppd w=20u l=0.83u
XRU11 U10 U11 VSS rppd w=20u l=0.79u
XRU12 U11 U12 VSS rppd w=20u l=0.75u
XRU13 U12 U13 VSS rppd w=20u l=0.71u
XRU14 U13 U14 VSS rppd w=20u l=0.68u
XRU15 U14 U15 VSS rppd w=20u l=0.65u

* lower string
XRL0 VG L0 VSS rppd w=20u l=11.27u $ 150 ohm
XRL1 L0 L1 VSS rppd w=20u l=1.99u $ 29 ohm
XRL2 L1 L2 VSS rppd w=20u l=1.67u
XRL3 L2 L3 VSS rppd w=20u l=1.46u
XRL4 L3 L4 VSS rppd w=20u l=1.30u
XRL5 L4 L5 VSS rppd w=20u l=1.18u
XRL6 L5 L6 VSS rppd w=20u l=1.09u
XRL7 L6 L7 VSS rppd w=20u l=1.01u
XRL8 L7 L8 VSS rppd w=20u l=0.94u
XRL9 L8 L9 VSS rppd w=20u l=0.88u
XRL10 L9 L10 VSS rppd w=20u l=0.83u
XRL11 L10 L11 VSS rppd w=20u l=0.79u
XRL12 L11 L12 VSS rppd w=20u l=0.75u
XRL13 L12 L13 VSS rppd w=20u l=0.71u
XRL14 L13 L14 VSS rppd w=20u l=0.68u
XRL15 L14 L15 VSS rppd w=20u l=0.65u

* TP tree, wide switches keep the four in series near 250 ohm
XSP00 U0 TRIM0 PA0 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP01 U1 TRIM0B PA0 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP02 U2 TRIM0 PA1 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP03 U3 TRIM0B PA1 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP04 U4 TRIM0 PA2 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP05 U5 TRIM0B PA2 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP06 U6 TRIM0 PA3 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP07 U7 TRIM0B PA3 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP08 U8 TRIM0 PA4 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP09 U9 TRIM0B PA4 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP010 U10 TRIM0 PA5 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP011 U11 TRIM0B PA5 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP012 U12 TRIM0 PA6 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP013 U13 TRIM0B PA6 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP014 U14 TRIM0 PA7 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP015 U15 TRIM0B PA7 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP10 PA0 TRIM1 PB0 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP11 PA1 TRIM1B PB0 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP12 PA2 TRIM1 PB1 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP13 PA3 TRIM1B PB1 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP14 PA4 TRIM1 PB2 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP15 PA5 TRIM1B PB2 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP16 PA6 TRIM1 PB3 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP17 PA7 TRIM1B PB3 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP20 PB0 TRIM2 PC0 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP21 PB1 TRIM2B PC0 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP22 PB2 TRIM2 PC1 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP23 PB3 TRIM2B PC1 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP30 PC0 TRIM3 TP VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSP31 PC1 TRIM3B TP VDDA sg13_hv_pmos w=120u l=0.45u ng=3

* TN tree
XSN00 L0 TRIM0 NA0 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN01 L1 TRIM0B NA0 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN02 L2 TRIM0 NA1 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN03 L3 TRIM0B NA1 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN04 L4 TRIM0 NA2 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN05 L5 TRIM0B NA2 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN06 L6 TRIM0 NA3 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN07 L7 TRIM0B NA3 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN08 L8 TRIM0 NA4 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN09 L9 TRIM0B NA4 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN010 L10 TRIM0 NA5 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN011 L11 TRIM0B NA5 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN012 L12 TRIM0 NA6 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN013 L13 TRIM0B NA6 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN014 L14 TRIM0 NA7 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN015 L15 TRIM0B NA7 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN10 NA0 TRIM1 NB0 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN11 NA1 TRIM1B NB0 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN12 NA2 TRIM1 NB1 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN13 NA3 TRIM1B NB1 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN14 NA4 TRIM1 NB2 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN15 NA5 TRIM1B NB2 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN16 NA6 TRIM1 NB3 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN17 NA7 TRIM1B NB3 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN20 NB0 TRIM2 NC0 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN21 NB1 TRIM2B NC0 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN22 NB2 TRIM2 NC1 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN23 NB3 TRIM2B NC1 VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN30 NC0 TRIM3 TN VDDA sg13_hv_pmos w=120u l=0.45u ng=3
XSN31 NC1 TRIM3B TN VDDA sg13_hv_pmos w=120u l=0.45u ng=3

Cw_sp SP VSS 2f
Cw_sn SN VSS 2f
Cw_u0 U0 VSS 2f
Cw_u1 U1 VSS 2f
Cw_u2 U2 VSS 2f
Cw_u3 U3 VSS 2f
Cw_u4 U4 VSS 2f
Cw_u5 U5 VSS 2f
Cw_u6 U6 VSS 2f
Cw_u7 U7 VSS 2f
Cw_u8 U8 VSS 2f
Cw_u9 U9 VSS 2f
Cw_u10 U10 VSS 2f
Cw_u11 U11 VSS 2f
Cw_u12 U12 VSS 2f
Cw_u13 U13 VSS 2f
Cw_u14 U14 VSS 2f
Cw_u15 U15 VSS 2f
Cw_l0 L0 VSS 2f
Cw_l1 L1 VSS 2f
Cw_l2 L2 VSS 2f
Cw_l3 L3 VSS 2f
Cw_l4 L4 VSS 2f
Cw_l5 L5 VSS 2f
Cw_l6 L6 VSS 2f
Cw_l7 L7 VSS 2f
Cw_l8 L8 VSS 2f
Cw_l9 L9 VSS 2f
Cw_l10 L10 VSS 2f
Cw_l11 L11 VSS 2f
Cw_l12 L12 VSS 2f
Cw_l13 L13 VSS 2f
Cw_l14 L14 VSS 2f
Cw_l15 L15 VSS 2f
Cw_pa0 PA0 VSS 2f
Cw_pa1 PA1 VSS 2f
Cw_pa2 PA2 VSS 2f
Cw_pa3 PA3 VSS 2f
Cw_pa4 PA4 VSS 2f
Cw_pa5 PA5 VSS 2f
Cw_pa6 PA6 VSS 2f
Cw_pa7 PA7 VSS 2f
Cw_pb0 PB0 VSS 2f
Cw_pb1 PB1 VSS 2f
Cw_pb2 PB2 VSS 2f
Cw_pb3 PB3 VSS 2f
Cw_pc0 PC0 VSS 2f
Cw_pc1 PC1 VSS 2f
Cw_na0 NA0 VSS 2f
Cw_na1 NA1 VSS 2f
Cw_na2 NA2 VSS 2f
Cw_na3 NA3 VSS 2f
Cw_na4 NA4 VSS 2f
Cw_na5 NA5 VSS 2f
Cw_na6 NA6 VSS 2f
Cw_na7 NA7 VSS 2f
Cw_nb0 NB0 VSS 2f
Cw_nb1 NB1 VSS 2f
Cw_nb2 NB2 VSS 2f
Cw_nb3 NB3 VSS 2f
Cw_nc0 NC0 VSS 2f
Cw_nc1 NC1 VSS 2f
Cw_tp TP VSS 5f
Cw_tn TN VSS 5f
.ends wk_ladder
