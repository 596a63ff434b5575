.subckt wk_vg VDDA VSS VBN VG PARK PARKB

* always-on element, the pairs' current density at 1/320 of I_sum
XS sv VSS VDDA VDDA sg13_hv_pmos w=0.3u l=0.45u $ the pairs' source switch density
XD VG VG sv VDDA sg13_hv_pmos w=10u l=0.5u ng=2
XN1 VG VBN n1 VSS sg13_hv_nmos w=1u l=8u $ vbn unit over 32, 0.3 ua
XN2 n1 VBN VSS VSS sg13_hv_nmos w=1u l=8u

* VG rides on VDDA like the pairs' sources
XC1 VG VDDA cap_cmim w=51.6u l=51.6u $ 4 pF
XC2 VG VDDA cap_cmim w=51.6u l=51.6u
XC3 VG VDDA cap_cmim w=51.6u l=51.6u
XC4 VG VDDA cap_cmim w=51.6u l=51.6u
XC5 VG VDDA cap_cmim w=51.6u l=51.6u

* park helper
* The element alone needs about 10 us to charge the gate networks after power-up. For the park
* only, sixteen pair units at the pairs' density hold VG at the same level with 50 uA.
XHS hs PARKB VDDA VDDA sg13_hv_pmos w=50u l=0.45u ng=5
XH1 VG VG hs VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XH2 VG VG hs VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XH3 VG VG hs VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XH4 VG VG hs VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XH5 VG VG hs VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XH6 VG VG hs VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XH7 VG VG hs VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XH8 VG VG hs VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XH9 VG VG hs VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XH10 VG VG hs VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XH11 VG VG hs VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XH12 VG VG hs VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XH13 VG VG hs VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XH14 VG VG hs VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XH15 VG VG hs VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XH16 VG VG hs VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XHW VG PARK hn VSS sg13_hv_nmos w=10u l=0.45u
XHN1 hn VBN VSS VSS sg13_hv_nmos w=4u l=2u $ five vbn units, 50 ua
XHN2 hn VBN VSS VSS sg13_hv_nmos w=4u l=2u
XHN3 hn VBN VSS VSS sg13_hv_nmos w=4u l=2u
XHN4 hn VBN VSS VSS sg13_hv_nmos w=4u l=2u
XHN5 hn VBN VSS VSS sg13_hv_nmos w=4u l=2u

Cw_vg VG VSS 20f
Cw_sv sv VSS 1f
Cw_n1 n1 VSS 1f
Cw_hs hs VSS 10f
Cw_hn hn VSS 5f
.ends wk_vg
