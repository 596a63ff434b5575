* typed out by benches/start.py
* The ideal reference current into a MOS diode and the ladder's lightly tied string nodes send Newton's
* first step far off at slow, so the operating point starts from these guesses. They are not constraints.
.nodeset v(ibias)=1
.nodeset v(xladder.sp)={vdd} v(xladder.sn)=0 v(vg)={vdd-0.7} v(tp)={vdd-0.7} v(tn)={vdd-0.7}
.nodeset v(xladder.u0)={vdd-0.7} v(xladder.u1)={vdd-0.7} v(xladder.u2)={vdd-0.7} v(xladder.u3)={vdd-0.7} v(xladder.u4)={vdd-0.7} v(xladder.u5)={vdd-0.7} v(xladder.u6)={vdd-0.7} v(xladder.u7)={vdd-0.7}
.nodeset v(xladder.u8)={vdd-0.7} v(xladder.u9)={vdd-0.7} v(xladder.u10)={vdd-0.7} v(xladder.u11)={vdd-0.7} v(xladder.u12)={vdd-0.7} v(xladder.u13)={vdd-0.7} v(xladder.u14)={vdd-0.7} v(xladder.u15)={vdd-0.7}
.nodeset v(xladder.l0)={vdd-0.7} v(xladder.l1)={vdd-0.7} v(xladder.l2)={vdd-0.7} v(xladder.l3)={vdd-0.7} v(xladder.l4)={vdd-0.7} v(xladder.l5)={vdd-0.7} v(xladder.l6)={vdd-0.7} v(xladder.l7)={vdd-0.7}
.nodeset v(xladder.l8)={vdd-0.7} v(xladder.l9)={vdd-0.7} v(xladder.l10)={vdd-0.7} v(xladder.l11)={vdd-0.7} v(xladder.l12)={vdd-0.7} v(xladder.l13)={vdd-0.7} v(xladder.l14)={vdd-0.7} v(xladder.l15)={vdd-0.7}
.nodeset v(xladder.pa0)={vdd-0.7} v(xladder.pa1)={vdd-0.7} v(xladder.pa2)={vdd-0.7} v(xladder.pa3)={vdd-0.7} v(xladder.pa4)={vdd-0.7} v(xladder.pa5)={vdd-0.7} v(xladder.pa6)={vdd-0.7} v(xladder.pa7)={vdd-0.7}
.nodeset v(xladder.pb0)={vdd-0.7} v(xladder.pb1)={vdd-0.7} v(xladder.pb2)={vdd-0.7} v(xladder.pb3)={vdd-0.7} v(xladder.pc0)={vdd-0.7} v(xladder.pc1)={vdd-0.7} v(xladder.na0)={vdd-0.7} v(xladder.na1)={vdd-0.7}
.nodeset v(xladder.na2)={vdd-0.7} v(xladder.na3)={vdd-0.7} v(xladder.na4)={vdd-0.7} v(xladder.na5)={vdd-0.7} v(xladder.na6)={vdd-0.7} v(xladder.na7)={vdd-0.7} v(xladder.nb0)={vdd-0.7} v(xladder.nb1)={vdd-0.7}
.nodeset v(xladder.nb2)={vdd-0.7} v(xladder.nb3)={vdd-0.7} v(xladder.nc0)={vdd-0.7} v(xladder.nc1)={vdd-0.7}
