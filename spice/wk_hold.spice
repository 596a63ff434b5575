.subckt wk_hold VDDA VSS IN OUT TRACK TRACKB

* transmission gate
XN IN TRACK OUT VSS sg13_hv_nmos w=2u l=0.45u $ about 1.5 kohm with the pmos
XP IN TRACKB OUT VDDA sg13_hv_pmos w=6u l=0.45u

* half-size dummies, shorted, driven in antiphase
XND OUT TRACKB OUT VSS sg13_hv_nmos w=1u l=0.45u
XPD OUT TRACK OUT VDDA sg13_hv_pmos w=3u l=0.45u

* hold capacitor, 0.23 pF
XCH OUT VSS cap_cmim w=12.4u l=12.4u

Cw_in IN VSS 3f
Cw_out OUT VSS 3f
.ends wk_hold
