.subckt wk_input RXP RXN GP GN BP BN ZERO ZEROB VDDA VSS rb_l=6u

* coupling capacitors
XCP1 RXP GP cap_cmim w=51.6u l=51.6u $ four 4 pF plates, 85% at 200 mhz
XCP2 RXP GP cap_cmim w=51.6u l=51.6u
XCP3 RXP GP cap_cmim w=51.6u l=51.6u
XCP4 RXP GP cap_cmim w=51.6u l=51.6u
XCN1 RXN GN cap_cmim w=51.6u l=51.6u
XCN2 RXN GN cap_cmim w=51.6u l=51.6u
XCN3 RXN GN cap_cmim w=51.6u l=51.6u
XCN4 RXN GN cap_cmim w=51.6u l=51.6u

* gate bias resistors
* The replica's taps already carry most of its 810 ohm, so it takes a shorter R_b and both gate
* pairs keep one common-mode time constant.
XRP GP BP VSS rppd w=2u l={rb_l} $ 810 ohm at 6 um, gate tau 15 ns
XRN GN BN VSS rppd w=2u l={rb_l}

* zeroing short, four instances
* About 30 ohm leaves under a fifth of a 1 Vppd burst on the gates, so that the
* rectifier stays off its ceiling in the zero phase.
XZ1 GP ZEROB GN VDDA sg13_hv_pmos w=60u l=0.45u ng=6
XZ2 GP ZEROB GN VDDA sg13_hv_pmos w=60u l=0.45u ng=6
XZ3 GP ZEROB GN VDDA sg13_hv_pmos w=60u l=0.45u ng=6
XZ4 GP ZEROB GN VDDA sg13_hv_pmos w=60u l=0.45u ng=6

* half-size dummies, each gate takes back its half of the channel charge
XDP1 GP ZERO GP VDDA sg13_hv_pmos w=60u l=0.45u ng=6
XDP2 GP ZERO GP VDDA sg13_hv_pmos w=60u l=0.45u ng=6
XDN1 GN ZERO GN VDDA sg13_hv_pmos w=60u l=0.45u ng=6
XDN2 GN ZERO GN VDDA sg13_hv_pmos w=60u l=0.45u ng=6

Cw_gp GP VSS 15f
Cw_gn GN VSS 15f
.ends wk_input
