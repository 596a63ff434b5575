.subckt wk_input RXP RXN GP GN BP BN VSS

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
XRP GP BP VSS rppd w=2u l=6u $ 810 ohm, gate tau 15 ns
XRN GN BN VSS rppd w=2u l=6u

Cw_gp GP VSS 5f
Cw_gn GN VSS 5f
.ends wk_input
