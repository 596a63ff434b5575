.subckt wk_lsdn VDDD VSS A Y

* thick gates take the vdda swing directly
XP1 AB A VDDD VDDD sg13_hv_pmos w=4u l=0.45u $ 4x, pmos is weak at 1.08 v
XN1 AB A VSS VSS sg13_hv_nmos w=1u l=0.45u
XP2 Y AB VDDD VDDD sg13_hv_pmos w=4u l=0.45u $ drives one flop input
XN2 Y AB VSS VSS sg13_hv_nmos w=1u l=0.45u

Cw_AB AB VSS 3f
Cw_Y Y VSS 5f
.ends wk_lsdn
