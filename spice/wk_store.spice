.subckt wk_store VDDA VSS ENV THR ENVZ THRZ CLAMP CLAMPB PON PONB

* storage capacitors, 0.5 pF
* the followers' inputs and the clamps load each side with about 0.13 pF, so 0.5 pF passes 0.8 of the step
XCE ENV ENVZ cap_cmim w=18.2u l=18.2u
XCT THR THRZ cap_cmim w=18.2u l=18.2u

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

* mid level, about 0.55 of VDDA and 100 uA while powered
* Both ends of the divider are switched, so that MID keeps its level on its capacitor through a
* sleep and the clamps only top it up. It only has to sit inside the followers' input range,
* since both clamps take the same level.
XMS ms PONB VDDA VDDA sg13_hv_pmos w=20u l=0.45u
XRT ms MID VSS rhigh w=0.5u l=5.2u
XRB MID mb VSS rhigh w=0.5u l=6.4u
XMN mb PON VSS VSS sg13_hv_nmos w=10u l=0.45u
XCM MID VSS cap_cmim w=36.5u l=36.5u $ 2 pF

Cw_envz ENVZ VSS 5f
Cw_thrz THRZ VSS 5f
Cw_mid MID VSS 10f
Cw_ms ms VSS 2f
Cw_mb mb VSS 2f
.ends wk_store
