.subckt wk_vgref VDDA VSS VBN VCP VGEN VGENB VG VIN

* vg reference, half a rectifier at the pair's density
XPRS srep VGENB VDDA VDDA sg13_hv_pmos w=50u l=0.45u ng=5 $ rectifier switch density
XPREP1 drep VGREF srep VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XPREP2 drep VGREF srep VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XPREP3 drep VGREF srep VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XPREP4 drep VGREF srep VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XPREP5 drep VGREF srep VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XPREP6 drep VGREF srep VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XPREP7 drep VGREF srep VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XPREP8 drep VGREF srep VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XPREP9 drep VGREF srep VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XPREP10 drep VGREF srep VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XPREP11 drep VGREF srep VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XPREP12 drep VGREF srep VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XPREP13 drep VGREF srep VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XPREP14 drep VGREF srep VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XPREP15 drep VGREF srep VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XPREP16 drep VGREF srep VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XPCR VGREF VCP drep VDDA sg13_hv_pmos w=50u l=1u ng=5 $ holds the drain as the rectifier cascode does

* Each level-shift unit and its sink copy a driver sense device and its sink, so
* that the shift tracks the driver's at every corner. Sixteen of each keep their
* mismatch, which vg carries into i_sum about 75 times over, below 0.2 mV.
XP3S1 din VIN VGREF VGREF sg13_hv_pmos w=8u l=2u
XP3S2 din VIN VGREF VGREF sg13_hv_pmos w=8u l=2u
XP3S3 din VIN VGREF VGREF sg13_hv_pmos w=8u l=2u
XP3S4 din VIN VGREF VGREF sg13_hv_pmos w=8u l=2u
XP3S5 din VIN VGREF VGREF sg13_hv_pmos w=8u l=2u
XP3S6 din VIN VGREF VGREF sg13_hv_pmos w=8u l=2u
XP3S7 din VIN VGREF VGREF sg13_hv_pmos w=8u l=2u
XP3S8 din VIN VGREF VGREF sg13_hv_pmos w=8u l=2u
XP3S9 din VIN VGREF VGREF sg13_hv_pmos w=8u l=2u
XP3S10 din VIN VGREF VGREF sg13_hv_pmos w=8u l=2u
XP3S11 din VIN VGREF VGREF sg13_hv_pmos w=8u l=2u
XP3S12 din VIN VGREF VGREF sg13_hv_pmos w=8u l=2u
XP3S13 din VIN VGREF VGREF sg13_hv_pmos w=8u l=2u
XP3S14 din VIN VGREF VGREF sg13_hv_pmos w=8u l=2u
XP3S15 din VIN VGREF VGREF sg13_hv_pmos w=8u l=2u
XP3S16 din VIN VGREF VGREF sg13_hv_pmos w=8u l=2u
XL3 din VGENB VIN VDDA sg13_hv_pmos w=16u l=0.45u $ closes the diode within a nanosecond of VGEN
XW3 din VGEN s3 VSS sg13_hv_nmos w=16u l=0.45u
XN3S1 s3 VBN VSS VSS sg13_hv_nmos w=1.25u l=2u
XN3S2 s3 VBN VSS VSS sg13_hv_nmos w=1.25u l=2u
XN3S3 s3 VBN VSS VSS sg13_hv_nmos w=1.25u l=2u
XN3S4 s3 VBN VSS VSS sg13_hv_nmos w=1.25u l=2u
XN3S5 s3 VBN VSS VSS sg13_hv_nmos w=1.25u l=2u
XN3S6 s3 VBN VSS VSS sg13_hv_nmos w=1.25u l=2u
XN3S7 s3 VBN VSS VSS sg13_hv_nmos w=1.25u l=2u
XN3S8 s3 VBN VSS VSS sg13_hv_nmos w=1.25u l=2u
XN3S9 s3 VBN VSS VSS sg13_hv_nmos w=1.25u l=2u
XN3S10 s3 VBN VSS VSS sg13_hv_nmos w=1.25u l=2u
XN3S11 s3 VBN VSS VSS sg13_hv_nmos w=1.25u l=2u
XN3S12 s3 VBN VSS VSS sg13_hv_nmos w=1.25u l=2u
XN3S13 s3 VBN VSS VSS sg13_hv_nmos w=1.25u l=2u
XN3S14 s3 VBN VSS VSS sg13_hv_nmos w=1.25u l=2u
XN3S15 s3 VBN VSS VSS sg13_hv_nmos w=1.25u l=2u
XN3S16 s3 VBN VSS VSS sg13_hv_nmos w=1.25u l=2u

* vg keep-alive, reference scaled by 1/64
XKRS skr VSS VDDA VDDA sg13_hv_pmos w=0.15u l=1.44u $ switch density at 1/64
XKREP dkr VGREF skr VDDA sg13_hv_pmos w=0.9u l=0.5u
XKCR VGREF VCP dkr VDDA sg13_hv_pmos w=0.15u l=3u
XK3 VIN VIN VGREF VGREF sg13_hv_pmos w=0.25u l=4u
XK3S VIN VBN VSS VSS sg13_hv_nmos w=1u l=100u $ about 45 nA
XPARK VG VGEN VGREF VDDA sg13_hv_pmos w=2u l=0.45u $ ties vg to the reference when off

Cw_srep srep VSS 5f
Cw_drep drep VSS 5f
Cw_dkr dkr VSS 2f
Cw_VGREF VGREF VSS 10f
Cw_din din VSS 5f
Cw_s3 s3 VSS 5f
Cw_skr skr VSS 2f
.ends wk_vgref
