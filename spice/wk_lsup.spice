.subckt wk_lsup VDDA VDDD VSS A Y YB

* input complement on vddd
XPI AB A VDDD VDDD sg13_hv_pmos w=6u l=0.45u $ 3x, pmos is weak at 1.08 v
XNI AB A VSS VSS sg13_hv_nmos w=2u l=0.45u

* current-limited latch
* The limiters are gated from VSS, not from a bias line, so that the shifters work as
* soon as both supplies are up.
XPL1 L1 VSS VDDA VDDA sg13_hv_pmos w=1.5u l=2u $ pull-down still wins at ss, -40 c, 3.6 v, 1.08 v
XPL2 L2 VSS VDDA VDDA sg13_hv_pmos w=1.5u l=2u
XP1 N1 N2 L1 VDDA sg13_hv_pmos w=2u l=0.45u $ small, the limiter sets the current
XP2 N2 N1 L2 VDDA sg13_hv_pmos w=2u l=0.45u
XN1 N1 A VSS VSS sg13_hv_nmos w=4u l=0.45u $ 150 ua at ss, -40 c, 1.08 v
XN2 N2 AB VSS VSS sg13_hv_nmos w=4u l=0.45u

* output drivers
XPD2 D2 N2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u $ light load on the latch
XND2 D2 N2 VSS VSS sg13_hv_nmos w=1u l=0.45u
XPY Y D2 VDDA VDDA sg13_hv_pmos w=16u l=0.45u $ half a picofarad of switch gates
XNY Y D2 VSS VSS sg13_hv_nmos w=8u l=0.45u
XPD1 D1 N1 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XND1 D1 N1 VSS VSS sg13_hv_nmos w=1u l=0.45u
XPYB YB D1 VDDA VDDA sg13_hv_pmos w=16u l=0.45u
XNYB YB D1 VSS VSS sg13_hv_nmos w=8u l=0.45u

Cw_AB AB VSS 3f
Cw_L1 L1 VSS 3f
Cw_L2 L2 VSS 3f
Cw_N1 N1 VSS 3f
Cw_N2 N2 VSS 3f
Cw_D1 D1 VSS 3f
Cw_D2 D2 VSS 3f
Cw_Y Y VSS 10f
Cw_YB YB VSS 10f
.ends wk_lsup
