Wacten model fit, latch decision at 1 and 10 mV of either sign
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

VA vdda 0 {vdd}
VD vddd 0 {vddd}

* track and strobe through kit buffers and up-shifters
* each input first takes a 10 mV decision of the other sign, so the second one must overturn it
VTRK trksrc 0 PWL(0 {vddd} 20n {vddd} 20.15n 0 40n 0 40.15n {vddd} 60n {vddd} 60.15n 0)
RTRK trksrc trkin 50
XTRKBUF trka trkin vddd 0 sg13g2_buf_1
XTRKUP vdda vddd 0 trka track trackb wk_lsup
VSTB stbsrc 0 PWL(0 0 25n 0 25.15n {vddd} 35n {vddd} 35.15n 0 65n 0 65.15n {vddd} 75n {vddd} 75.15n 0)
RSTB stbsrc stbin 50
XSTBBUF stba stbin vddd 0 sg13g2_buf_1
XSTBUP vdda vddd 0 stba strobe strobeb wk_lsup
Cw_trka trka 0 3f
Cw_stba stba 0 3f

.subckt heldnode vdda src out track trackb
RS src in 1k
XTN in track out 0 sg13_hv_nmos w=2u l=0.45u
XTP in trackb out vdda sg13_hv_pmos w=4u l=0.45u
XCH out 0 cap_cmim w=12.91u l=12.91u
Cw_in in 0 3f
Cw_out out 0 5f
.ends heldnode

* held inputs around 1.8 V, the second decision at +1, -1, +10 and -10 mV
VCM cm 0 1.8
VP1 p1 cm PWL(0 -5m 30n -5m 30.1n 0.5m)
VN1 n1 cm PWL(0 5m 30n 5m 30.1n -0.5m)
VP2 p2 cm PWL(0 5m 30n 5m 30.1n -0.5m)
VN2 n2 cm PWL(0 -5m 30n -5m 30.1n 0.5m)
VP3 p3 cm PWL(0 -5m 30n -5m 30.1n 5m)
VN3 n3 cm PWL(0 5m 30n 5m 30.1n -5m)
VP4 p4 cm PWL(0 5m 30n 5m 30.1n -5m)
VN4 n4 cm PWL(0 -5m 30n -5m 30.1n 5m)

XH1P vdda p1 inp1 track trackb heldnode
XH1N vdda n1 inn1 track trackb heldnode
XH2P vdda p2 inp2 track trackb heldnode
XH2N vdda n2 inn2 track trackb heldnode
XH3P vdda p3 inp3 track trackb heldnode
XH3N vdda n3 inn3 track trackb heldnode
XH4P vdda p4 inp4 track trackb heldnode
XH4N vdda n4 inn4 track trackb heldnode

XDUT1 vdda 0 inp1 inn1 strobe strobeb q1 wk_latch
XDUT2 vdda 0 inp2 inn2 strobe strobeb q2 wk_latch
XDUT3 vdda 0 inp3 inn3 strobe strobeb q3 wk_latch
XDUT4 vdda 0 inp4 inn4 strobe strobeb q4 wk_latch

* sequencer-side loads
XLD1 vddd 0 q1 y1 wk_lsdn
XLD2 vddd 0 q2 y2 wk_lsdn
XLD3 vddd 0 q3 y3 wk_lsdn
XLD4 vddd 0 q4 y4 wk_lsdn

.control
save v(stba) v(strobe) v(q1) v(q2) v(q3) v(q4) v(y1) v(y2) v(y3) v(y4)
tran 10p 80n
set wr_singlescale
set wr_vecnames
wrdata model_latch.txt v(stba) v(strobe) v(q1) v(q2) v(q3) v(q4) v(y1) v(y2) v(y3) v(y4)
.endc
.end
