.subckt wk_bias VDDA VSS IBIAS VBN VBP VCN VCP VCASC PON PONB VGEN VGENB

* vbn reference, the unit itself
XNREF IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=2u
XTBN VBN VDDA IBIAS VSS sg13_hv_nmos w=1u l=0.45u $ always on, carries no dc current

* power-up kick cancellation
* The blocks' switches push VBN and VBP up and VCASC down as they power up, and these
* plates put the charge back. A wake asked for in the park starts with PON already high.
XQBN VGENB IBIAS cap_cmim w=5.1u l=5.1u $ 39 ff, set at typical
XQBP VGENB VBP cap_cmim w=7.5u l=7.5u $ 84 ff
XQCA VGEN VCASC cap_cmim w=9.5u l=9.5u $ 135 ff

* vbp diode, two units for a fast line
XPBPA dbp VBP VDDA VDDA sg13_hv_pmos w=10u l=2u
XPBPB dbp VBP VDDA VDDA sg13_hv_pmos w=10u l=2u
XLBP dbp PONB VBP VDDA sg13_hv_pmos w=2u l=0.45u $ line switch, no dc current
XWBP dbp PON sbp VSS sg13_hv_nmos w=4u l=0.45u
XNBPA sbp VBN VSS VSS sg13_hv_nmos w=4u l=2u
XNBPB sbp VBN VSS VSS sg13_hv_nmos w=4u l=2u

* vcp diode
XPCP dcp VCP VDDA VDDA sg13_hv_pmos w=1.1u l=1u $ drops 0.35 V on a unit source
XLCP dcp PONB VCP VDDA sg13_hv_pmos w=2u l=0.45u
XWCP dcp PON scp VSS sg13_hv_nmos w=2u l=0.45u
XNCP scp VBN VSS VSS sg13_hv_nmos w=4u l=2u

* vcasc diode, same as vcp
XPCA dca VCASC VDDA VDDA sg13_hv_pmos w=1.1u l=1u $ same as xpcp
XLCA dca PONB VCASC VDDA sg13_hv_pmos w=2u l=0.45u
XWCA dca PON sca VSS sg13_hv_nmos w=2u l=0.45u
XNCA sca VBN VSS VSS sg13_hv_nmos w=4u l=2u

* vcn diode, half a unit
XWCN scn PONB VDDA VDDA sg13_hv_pmos w=5u l=0.45u
XPCN dcn VBP scn VDDA sg13_hv_pmos w=5u l=2u
XNCN dcn VCN VSS VSS sg13_hv_nmos w=0.42u l=2u $ drops 0.35 V on a unit sink
XLCN dcn PON VCN VSS sg13_hv_nmos w=2u l=0.45u

* keep-alive diodes, about 1/200 of the main density
XKBP VBP VBP VDDA VDDA sg13_hv_pmos w=1u l=44u
XKBPS VBP VBN VSS VSS sg13_hv_nmos w=1u l=100u $ about 45 nA
XKCP VCP VCP VDDA VDDA sg13_hv_pmos w=0.15u l=40u
XKCPS VCP VBN VSS VSS sg13_hv_nmos w=1u l=100u
XKCA VCASC VCASC VDDA VDDA sg13_hv_pmos w=0.15u l=40u
XKCAS VCASC VBN VSS VSS sg13_hv_nmos w=1u l=100u
XKCNS VCN VBP VDDA VDDA sg13_hv_pmos w=1u l=44u
XKCN VCN VCN VSS VSS sg13_hv_nmos w=0.15u l=150u

Cw_VBN IBIAS VSS 5f
Cw_VBP VBP VSS 5f
Cw_VCN VCN VSS 5f
Cw_VCP VCP VSS 5f
Cw_VCASC VCASC VSS 5f
Cw_dbp dbp VSS 2f
Cw_sbp sbp VSS 2f
Cw_dcp dcp VSS 2f
Cw_scp scp VSS 2f
Cw_dca dca VSS 2f
Cw_sca sca VSS 2f
Cw_scn scn VSS 2f
Cw_dcn dcn VSS 2f
.ends wk_bias
