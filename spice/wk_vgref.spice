.subckt wk_vgref VDDA VSS VBN VCP VGEN VGENB VG VIN

* vg reference, one rectifier unit at 3.125 uA
XPRS srep VGENB VDDA VDDA sg13_hv_pmos w=3.125u l=0.45u $ rectifier switch density
XPREP drep VGREF srep VDDA sg13_hv_pmos w=100u l=0.5u ng=4 $ rectifier unit
XPCR VGREF VCP drep VDDA sg13_hv_pmos w=3.125u l=1u $ holds the drain as the rectifier cascode does
XP3 din VIN VGREF VGREF sg13_hv_pmos w=8u l=2u $ level shift, matches xp1
XL3 din VGENB VIN VDDA sg13_hv_pmos w=2u l=0.45u
XW3 din VGEN s3 VSS sg13_hv_nmos w=2u l=0.45u
XN3 s3 VBN VSS VSS sg13_hv_nmos w=1.25u l=2u $ 3.125 uA

* vg keep-alive, reference scaled by 1/64
XKRS skr VSS VDDA VDDA sg13_hv_pmos w=0.15u l=1.44u $ switch density at 1/64
XKREP dkr VGREF skr VDDA sg13_hv_pmos w=0.9u l=0.5u
XKCR VGREF VCP dkr VDDA sg13_hv_pmos w=0.15u l=3u
XK3 VIN VIN VGREF VGREF sg13_hv_pmos w=0.25u l=4u
XK3S VIN VBN VSS VSS sg13_hv_nmos w=1u l=100u $ about 45 nA
XPARK VG VGEN VGREF VDDA sg13_hv_pmos w=2u l=0.45u $ ties vg to the reference when off

Cw_srep srep VSS 2f
Cw_drep drep VSS 2f
Cw_dkr dkr VSS 2f
Cw_VGREF VGREF VSS 5f
Cw_din din VSS 2f
Cw_s3 s3 VSS 2f
Cw_skr skr VSS 2f
.ends wk_vgref
