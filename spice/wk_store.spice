.subckt wk_store VDDA VSS ENV THR ENVZ THRZ CLAMP CLAMPB PON PONB

* storage capacitors, 0.3 pF
XCE ENV ENVZ cap_cmim w=14.1u l=14.1u
XCT THR THRZ cap_cmim w=14.1u l=14.1u

* clamps to the mid level
XNE ENVZ CLAMP MID VSS sg13_hv_nmos w=4u l=0.45u $ about 2 kohm with the pmos, 2 ns on the input
XPE ENVZ CLAMPB MID VDDA sg13_hv_pmos w=8u l=0.45u
XNT THRZ CLAMP MID VSS sg13_hv_nmos w=4u l=0.45u
XPT THRZ CLAMPB MID VDDA sg13_hv_pmos w=8u l=0.45u

* half-size dummies on the floating side
XNED ENVZ CLAMPB ENVZ VSS sg13_hv_nmos w=2u l=0.45u
XPED ENVZ CLAMP ENVZ VDDA sg13_hv_pmos w=4u l=0.45u
XNTD THRZ CLAMPB THRZ VSS sg13_hv_nmos w=2u l=0.45u
XPTD THRZ CLAMP THRZ VDDA sg13_hv_pmos w=4u l=0.45u

* mid level, about 0.52 of VDDA and 100 uA while powered
* It only has to sit inside the followers' input range, since both clamps take the same level,
* but it must hold there while ENV falls by a volt through both capacitors after power-up.
XMS ms PONB VDDA VDDA sg13_hv_pmos w=20u l=0.45u
XRT ms MID VSS rhigh w=0.5u l=5.6u
XRB MID VSS VSS rhigh w=0.5u l=6u
XCM MID VSS cap_cmim w=18.2u l=18.2u $ 0.5 pF, 4 ns with the divider

Cw_envz ENVZ VSS 5f
Cw_thrz THRZ VSS 5f
Cw_mid MID VSS 10f
Cw_ms ms VSS 2f
.ends wk_store
