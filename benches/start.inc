* typed out by benches/start.py
* The ideal reference current into a MOS diode and the ladder's lightly tied string nodes send Newton's
* first step far off at slow, so the operating point starts from these guesses. They are not constraints.
.nodeset v(ibias)=1
.nodeset v(xdut.xladder.sp)={vdd} v(xdut.xladder.sn)=0 v(xdut.vg)={vdd-0.7} v(xdut.tp)={vdd-0.7} v(xdut.tn)={vdd-0.7}
.nodeset v(xdut.xladder.u0)={vdd-0.7} v(xdut.xladder.u1)={vdd-0.7} v(xdut.xladder.u2)={vdd-0.7} v(xdut.xladder.u3)={vdd-0.7} v(xdut.xladder.u4)={vdd-0.7} v(xdut.xladder.u5)={vdd-0.7} v(xdut.xladder.u6)={vdd-0.7} v(xdut.xladder.u7)={vdd-0.7}
.nodeset v(xdut.xladder.u8)={vdd-0.7} v(xdut.xladder.u9)={vdd-0.7} v(xdut.xladder.u10)={vdd-0.7} v(xdut.xladder.u11)={vdd-0.7} v(xdut.xladder.u12)={vdd-0.7} v(xdut.xladder.u13)={vdd-0.7} v(xdut.xladder.u14)={vdd-0.7} v(xdut.xladder.u15)={vdd-0.7}
.nodeset v(xdut.xladder.l0)={vdd-0.7} v(xdut.xladder.l1)={vdd-0.7} v(xdut.xladder.l2)={vdd-0.7} v(xdut.xladder.l3)={vdd-0.7} v(xdut.xladder.l4)={vdd-0.7} v(xdut.xladder.l5)={vdd-0.7} v(xdut.xladder.l6)={vdd-0.7} v(xdut.xladder.l7)={vdd-0.7}
.nodeset v(xdut.xladder.l8)={vdd-0.7} v(xdut.xladder.l9)={vdd-0.7} v(xdut.xladder.l10)={vdd-0.7} v(xdut.xladder.l11)={vdd-0.7} v(xdut.xladder.l12)={vdd-0.7} v(xdut.xladder.l13)={vdd-0.7} v(xdut.xladder.l14)={vdd-0.7} v(xdut.xladder.l15)={vdd-0.7}
.nodeset v(xdut.xladder.pa0)={vdd-0.7} v(xdut.xladder.pa1)={vdd-0.7} v(xdut.xladder.pa2)={vdd-0.7} v(xdut.xladder.pa3)={vdd-0.7} v(xdut.xladder.pa4)={vdd-0.7} v(xdut.xladder.pa5)={vdd-0.7} v(xdut.xladder.pa6)={vdd-0.7} v(xdut.xladder.pa7)={vdd-0.7}
.nodeset v(xdut.xladder.pb0)={vdd-0.7} v(xdut.xladder.pb1)={vdd-0.7} v(xdut.xladder.pb2)={vdd-0.7} v(xdut.xladder.pb3)={vdd-0.7} v(xdut.xladder.pc0)={vdd-0.7} v(xdut.xladder.pc1)={vdd-0.7} v(xdut.xladder.na0)={vdd-0.7} v(xdut.xladder.na1)={vdd-0.7}
.nodeset v(xdut.xladder.na2)={vdd-0.7} v(xdut.xladder.na3)={vdd-0.7} v(xdut.xladder.na4)={vdd-0.7} v(xdut.xladder.na5)={vdd-0.7} v(xdut.xladder.na6)={vdd-0.7} v(xdut.xladder.na7)={vdd-0.7} v(xdut.xladder.nb0)={vdd-0.7} v(xdut.xladder.nb1)={vdd-0.7}
.nodeset v(xdut.xladder.nb2)={vdd-0.7} v(xdut.xladder.nb3)={vdd-0.7} v(xdut.xladder.nc0)={vdd-0.7} v(xdut.xladder.nc1)={vdd-0.7}
