# wk_bias: keep-alive accuracy

The keep-alive branches run at about 45 nA, some 1/200 of the main density, and are built from long devices (l up to 150 um). Their sinks are 1u/100u NMOS devices on VBN, which carry 42 to 48 nA over the corners. Shorter and narrower sinks (0.15u/18.75u) varied from 30 to 58 nA and were dropped.

VG parks within 1 mV of its operating value and VBP within 5 mV at every corner. VCP and VCASC park within 40 mV, and VCN is 65 to 196 mV high, because its keep-alive diode (0.15u/150u) does not track the main 0.42u/2u diode over process and temperature. The cascode lines re-settle quickly, so this is left as it is for now.

While the VG driver is off, its pass device's gate x is pulled to VDDA. In a first cut the sense device (source at VG) then conducted backwards from x into VG, so VG was pulled up in power-down. A series switch now cuts the sense device's drain from x while VGEN is low.

A first cut also had a PMOS switch at the pass device's source. In power-down the gate of the pass device floated, and at fast the switch's leakage was enough to lift VG by 180 mV against the 45 nA keep-alive. The pass device's gate is now pulled up instead.
