.subckt wk_latch VDDA VSS INP INN STROBE STROBEB Q

* input pair, sixteen instances a side
XIP1 DIP INP TAIL VSS sg13_hv_nmos w=2u l=1u $ 16 x 2 um2, 1.75 mv pair sigma
XIP2 DIP INP TAIL VSS sg13_hv_nmos w=2u l=1u
XIP3 DIP INP TAIL VSS sg13_hv_nmos w=2u l=1u
XIP4 DIP INP TAIL VSS sg13_hv_nmos w=2u l=1u
XIP5 DIP INP TAIL VSS sg13_hv_nmos w=2u l=1u
XIP6 DIP INP TAIL VSS sg13_hv_nmos w=2u l=1u
XIP7 DIP INP TAIL VSS sg13_hv_nmos w=2u l=1u
XIP8 DIP INP TAIL VSS sg13_hv_nmos w=2u l=1u
XIP9 DIP INP TAIL VSS sg13_hv_nmos w=2u l=1u
XIP10 DIP INP TAIL VSS sg13_hv_nmos w=2u l=1u
XIP11 DIP INP TAIL VSS sg13_hv_nmos w=2u l=1u
XIP12 DIP INP TAIL VSS sg13_hv_nmos w=2u l=1u
XIP13 DIP INP TAIL VSS sg13_hv_nmos w=2u l=1u
XIP14 DIP INP TAIL VSS sg13_hv_nmos w=2u l=1u
XIP15 DIP INP TAIL VSS sg13_hv_nmos w=2u l=1u
XIP16 DIP INP TAIL VSS sg13_hv_nmos w=2u l=1u
XIN1 DIN INN TAIL VSS sg13_hv_nmos w=2u l=1u
XIN2 DIN INN TAIL VSS sg13_hv_nmos w=2u l=1u
XIN3 DIN INN TAIL VSS sg13_hv_nmos w=2u l=1u
XIN4 DIN INN TAIL VSS sg13_hv_nmos w=2u l=1u
XIN5 DIN INN TAIL VSS sg13_hv_nmos w=2u l=1u
XIN6 DIN INN TAIL VSS sg13_hv_nmos w=2u l=1u
XIN7 DIN INN TAIL VSS sg13_hv_nmos w=2u l=1u
XIN8 DIN INN TAIL VSS sg13_hv_nmos w=2u l=1u
XIN9 DIN INN TAIL VSS sg13_hv_nmos w=2u l=1u
XIN10 DIN INN TAIL VSS sg13_hv_nmos w=2u l=1u
XIN11 DIN INN TAIL VSS sg13_hv_nmos w=2u l=1u
XIN12 DIN INN TAIL VSS sg13_hv_nmos w=2u l=1u
XIN13 DIN INN TAIL VSS sg13_hv_nmos w=2u l=1u
XIN14 DIN INN TAIL VSS sg13_hv_nmos w=2u l=1u
XIN15 DIN INN TAIL VSS sg13_hv_nmos w=2u l=1u
XIN16 DIN INN TAIL VSS sg13_hv_nmos w=2u l=1u

* tail
* kept small so that the pair runs near weak inversion, where its integration gain hides the regenerative pair's offset
XT TAIL STROBE VSS VSS sg13_hv_nmos w=2u l=0.45u

* regenerative pair
XNP OUTP OUTN DIP VSS sg13_hv_nmos w=6u l=1u $ 6 um2 for offset
XNN OUTN OUTP DIN VSS sg13_hv_nmos w=6u l=1u
XPP OUTP OUTN VDDA VDDA sg13_hv_pmos w=6u l=1u
XPN OUTN OUTP VDDA VDDA sg13_hv_pmos w=6u l=1u

* precharge while strobe is low
XCP1 OUTP STROBE VDDA VDDA sg13_hv_pmos w=2u l=0.45u $ resets within 2 ns
XCN1 OUTN STROBE VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XCP2 DIP STROBE VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XCN2 DIN STROBE VDDA VDDA sg13_hv_pmos w=2u l=0.45u

* low-threshold inverters, so that the common fall of both outputs sets nothing
XSP SET OUTP VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XSN SET OUTP VSS VSS sg13_hv_nmos w=2u l=0.45u
XRP RESET OUTN VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XRN RESET OUTN VSS VSS sg13_hv_nmos w=2u l=0.45u

* nor latch
XQP1 QX RESET VDDA VDDA sg13_hv_pmos w=2u l=0.45u $ stacked pmos at twice the width
XQP2 Q QB QX VDDA sg13_hv_pmos w=2u l=0.45u
XQN1 Q RESET VSS VSS sg13_hv_nmos w=1u l=0.45u
XQN2 Q QB VSS VSS sg13_hv_nmos w=1u l=0.45u
XBP1 QBX SET VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XBP2 QB Q QBX VDDA sg13_hv_pmos w=2u l=0.45u
XBN1 QB SET VSS VSS sg13_hv_nmos w=1u l=0.45u
XBN2 QB Q VSS VSS sg13_hv_nmos w=1u l=0.45u

Cw_TAIL TAIL VSS 5f
Cw_DIP DIP VSS 5f
Cw_DIN DIN VSS 5f
Cw_OUTP OUTP VSS 5f
Cw_OUTN OUTN VSS 5f
Cw_SET SET VSS 3f
Cw_RESET RESET VSS 3f
Cw_QX QX VSS 2f
Cw_QBX QBX VSS 2f
Cw_Q Q VSS 5f
Cw_QB QB VSS 3f
.ends wk_latch
