.subckt wk_vgref VDDA VSS VBN VCP VGEN VGENB VG VIN

* vg reference, one rectifier unit at 3.125 uA
XPRS srep VGENB VDDA VDDA sg13_hv_pmos w=3.125u l=0.45u $ rectifier switch density
XPREP drep VGREF srep VDDA sg13_hv_pmos w=100u l=0.5u ng=4 $ rectifier unit
XPCR VGREF VCP drep VDDA sg13_hv_pmos w=3.125u l=1u $ holds the drain as the rectifier cascode does
XP3 din VIN VGREF VGREF sg13_hv_pmos w=8u l=2u $ level shift, matches xp1
XL3 din VGENB VIN VDDA sg13_hv_pmos w=2u l=0.45u
XW3 din VGEN s3 VSS sg13_hv_nmos w=2u l=0.45u
XN3 s3 VBN VSS VSS sg13_hv_nmos w=1.25u l=2u $ 3.125 uA

* The driver's sense devices leave triode at turn-on and take charge from VIN,
* and give it back at power-down. The plate returns it on the same edges.
XQIN VGEN VIN cap_cmim w=1.8u l=1.8u $ 5 ff, set at typical

* vg keep-alive, reference scaled by 1/16
XKRS skr VSS VDDA VDDA sg13_hv_pmos w=0.2u l=0.45u $ switch density at 1/16
XKREP dkr VGREF skr VDDA sg13_hv_pmos w=6.25u l=0.5u $ one quarter finger of xprep
XKCR VGREF VCP dkr VDDA sg13_hv_pmos w=0.2u l=1u

* vin keep-alive
* A narrow or long diode parks VIN 20 to 140 mV off its driven level, so the park
* uses series copies of XP3 and XN3, which track the single devices to about 1 mV.
XK3P1 kp1 VIN VGREF VGREF sg13_hv_pmos w=8u l=2u $ xp3 stacked 16 high, at xp3 density
XK3P2 kp2 VIN kp1 VGREF sg13_hv_pmos w=8u l=2u
XK3P3 kp3 VIN kp2 VGREF sg13_hv_pmos w=8u l=2u
XK3P4 kp4 VIN kp3 VGREF sg13_hv_pmos w=8u l=2u
XK3P5 kp5 VIN kp4 VGREF sg13_hv_pmos w=8u l=2u
XK3P6 kp6 VIN kp5 VGREF sg13_hv_pmos w=8u l=2u
XK3P7 kp7 VIN kp6 VGREF sg13_hv_pmos w=8u l=2u
XK3P8 kp8 VIN kp7 VGREF sg13_hv_pmos w=8u l=2u
XK3P9 kp9 VIN kp8 VGREF sg13_hv_pmos w=8u l=2u
XK3P10 kp10 VIN kp9 VGREF sg13_hv_pmos w=8u l=2u
XK3P11 kp11 VIN kp10 VGREF sg13_hv_pmos w=8u l=2u
XK3P12 kp12 VIN kp11 VGREF sg13_hv_pmos w=8u l=2u
XK3P13 kp13 VIN kp12 VGREF sg13_hv_pmos w=8u l=2u
XK3P14 kp14 VIN kp13 VGREF sg13_hv_pmos w=8u l=2u
XK3P15 kp15 VIN kp14 VGREF sg13_hv_pmos w=8u l=2u
XK3P16 VIN VIN kp15 VGREF sg13_hv_pmos w=8u l=2u
XK3N1 VIN VBN kn1 VSS sg13_hv_nmos w=1.25u l=2u $ xn3 stacked 16 high, 195 na
XK3N2 kn1 VBN kn2 VSS sg13_hv_nmos w=1.25u l=2u
XK3N3 kn2 VBN kn3 VSS sg13_hv_nmos w=1.25u l=2u
XK3N4 kn3 VBN kn4 VSS sg13_hv_nmos w=1.25u l=2u
XK3N5 kn4 VBN kn5 VSS sg13_hv_nmos w=1.25u l=2u
XK3N6 kn5 VBN kn6 VSS sg13_hv_nmos w=1.25u l=2u
XK3N7 kn6 VBN kn7 VSS sg13_hv_nmos w=1.25u l=2u
XK3N8 kn7 VBN kn8 VSS sg13_hv_nmos w=1.25u l=2u
XK3N9 kn8 VBN kn9 VSS sg13_hv_nmos w=1.25u l=2u
XK3N10 kn9 VBN kn10 VSS sg13_hv_nmos w=1.25u l=2u
XK3N11 kn10 VBN kn11 VSS sg13_hv_nmos w=1.25u l=2u
XK3N12 kn11 VBN kn12 VSS sg13_hv_nmos w=1.25u l=2u
XK3N13 kn12 VBN kn13 VSS sg13_hv_nmos w=1.25u l=2u
XK3N14 kn13 VBN kn14 VSS sg13_hv_nmos w=1.25u l=2u
XK3N15 kn14 VBN kn15 VSS sg13_hv_nmos w=1.25u l=2u
XK3N16 kn15 VBN VSS VSS sg13_hv_nmos w=1.25u l=2u

* park
XPARK VG VGEN VGREF VDDA sg13_hv_pmos w=2u l=0.45u $ ties vg to the reference when off

Cw_srep srep VSS 2f
Cw_drep drep VSS 2f
Cw_dkr dkr VSS 2f
Cw_VGREF VGREF VSS 5f
Cw_din din VSS 2f
Cw_s3 s3 VSS 2f
Cw_skr skr VSS 2f
Cw_kp1 kp1 VSS 0.5f
Cw_kp2 kp2 VSS 0.5f
Cw_kp3 kp3 VSS 0.5f
Cw_kp4 kp4 VSS 0.5f
Cw_kp5 kp5 VSS 0.5f
Cw_kp6 kp6 VSS 0.5f
Cw_kp7 kp7 VSS 0.5f
Cw_kp8 kp8 VSS 0.5f
Cw_kp9 kp9 VSS 0.5f
Cw_kp10 kp10 VSS 0.5f
Cw_kp11 kp11 VSS 0.5f
Cw_kp12 kp12 VSS 0.5f
Cw_kp13 kp13 VSS 0.5f
Cw_kp14 kp14 VSS 0.5f
Cw_kp15 kp15 VSS 0.5f
Cw_kn1 kn1 VSS 0.5f
Cw_kn2 kn2 VSS 0.5f
Cw_kn3 kn3 VSS 0.5f
Cw_kn4 kn4 VSS 0.5f
Cw_kn5 kn5 VSS 0.5f
Cw_kn6 kn6 VSS 0.5f
Cw_kn7 kn7 VSS 0.5f
Cw_kn8 kn8 VSS 0.5f
Cw_kn9 kn9 VSS 0.5f
Cw_kn10 kn10 VSS 0.5f
Cw_kn11 kn11 VSS 0.5f
Cw_kn12 kn12 VSS 0.5f
Cw_kn13 kn13 VSS 0.5f
Cw_kn14 kn14 VSS 0.5f
Cw_kn15 kn15 VSS 0.5f
.ends wk_vgref
