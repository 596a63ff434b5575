.subckt wk_rect VDDA VSS GP GN ENV VCASC VBN PON PONB

* source switch, 1 um a uA, always on like its twin under the vg reference
XSW S VSS VDDA VDDA sg13_hv_pmos w=100u l=0.45u ng=10

* squaring pair, 16 unit instances a side
XP1 D GP S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XP2 D GP S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XP3 D GP S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XP4 D GP S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XP5 D GP S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XP6 D GP S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XP7 D GP S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XP8 D GP S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XP9 D GP S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XP10 D GP S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XP11 D GP S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XP12 D GP S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XP13 D GP S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XP14 D GP S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XP15 D GP S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XP16 D GP S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XN1 D GN S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XN2 D GN S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XN3 D GN S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XN4 D GN S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XN5 D GN S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XN6 D GN S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XN7 D GN S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XN8 D GN S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XN9 D GN S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XN10 D GN S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XN11 D GN S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XN12 D GN S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XN13 D GN S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XN14 D GN S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XN15 D GN S VDDA sg13_hv_pmos w=100u l=0.5u ng=4
XN16 D GN S VDDA sg13_hv_pmos w=100u l=0.5u ng=4

* cascode, ten VCP units wide
XC X VCASC D VDDA sg13_hv_pmos w=100u l=1u ng=10

* The power switch cuts the drain path, not the source, so that the pair idles
* at zero current with its source and drains at VDDA and every wake starts alike.
XSD ENV PONB X VDDA sg13_hv_pmos w=20u l=0.45u ng=2 $ about 20 mv at 100 ua

* load
XRD1 ENV R1 VSS rppd w=2u l=58u $ 29 kohm in four, r_d i_sum 2.9 v
XRD2 R1 R2 VSS rppd w=2u l=58u
XRD3 R2 R3 VSS rppd w=2u l=58u
XRD4 R3 VSS VSS rppd w=2u l=58u

* steering sink, 4.5 VBN units, 45 ua
XK ENV VBN K VSS sg13_hv_nmos w=18u l=2u
XKS K PON VSS VSS sg13_hv_nmos w=10u l=0.45u

* The drains fall about 0.35 V at power-up and pull both gates down through
* the pair's overlap capacitance. PON rises on small plates to cancel the kick.
XKP GP PON cap_cmim w=4.6u l=4.6u $ 32 ff, set at typical
XKN GN PON cap_cmim w=4.6u l=4.6u

* ripple filter
XCR ENV VSS cap_cmim w=8u l=8u $ 0.1 pf, tau about 5 ns

Cw_s S VSS 10f
Cw_d D VSS 10f
Cw_x X VSS 5f
Cw_k K VSS 2f
Cw_r1 R1 VSS 2f
Cw_r2 R2 VSS 2f
Cw_r3 R3 VSS 2f
Cw_env ENV VSS 5f
.ends wk_rect
