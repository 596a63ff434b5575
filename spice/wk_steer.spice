.subckt wk_steer VDDA VSS VBN VBP PON PONB VGEN VBK

* feed, one vbp unit at 10 ua
* The switch sits on the drain side, because a source switch would kick VBP
* through the unit's gate-source capacitance at every wake.
XF f VBP VDDA VDDA sg13_hv_pmos w=10u l=2u
XFS VBK PONB f VDDA sg13_hv_pmos w=10u l=0.45u

* diode, four sink units
XD1 VBK VBK s VSS sg13_hv_nmos w=5u l=8u
XD2 VBK VBK s VSS sg13_hv_nmos w=5u l=8u
XD3 VBK VBK s VSS sg13_hv_nmos w=5u l=8u
XD4 VBK VBK s VSS sg13_hv_nmos w=5u l=8u
XDS s PON VSS VSS sg13_hv_nmos w=10u l=0.45u

* The line carries about 1,600 um2 of sink gate, far too much to settle within a wake,
* so it is parked while asleep: the switches leave it floating and a keep-alive
* at the diode's current density holds it over long sleeps.
XKP VBK VBP VDDA VDDA sg13_hv_pmos w=1u l=44u $ copy of the vbp keep-alive, about 45 na
XKN VBK VBK VSS VSS sg13_hv_nmos w=0.75u l=44u

* kick cancellation
* The sinks drop out of saturation as ENV falls at power-down and take charge from
* their gates, and give it back at the wake. The plate on PONB returns it.
XQK VBK PONB cap_cmim w=10.5u l=10.5u $ 165 ff, set at typical and slow
* The sinks used to sit on VBN, and their overlap capacitance lifted it as ENV rose
* at every wake. The plate on VGENB in wk_bias was set against that charge, so this
* plate puts it back.
XQN VBN VGEN cap_cmim w=3.65u l=3.65u $ 20 ff

Cw_f f VSS 2f
Cw_s s VSS 2f
Cw_vbk VBK VSS 5f
.ends wk_steer
