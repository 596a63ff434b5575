# wk_ladder: push and pull currents into VG

The ladder's string hangs on VG, and VG's only return is its 0.3 uA element, so any difference between the string's PMOS push and NMOS pull ends up on VG's 90 pF (the decoupling capacitor and both gate networks). With four VBP units against four VBN units, the pull exceeded the push by 1.1 uA at typical, 1.9 uA at slow and 0.8 uA at fast, sigma 0.27 uA over five samples (scratch deck with VG held by a source). The pull sinks run with about 2.7 V on their drains against the VBN reference's 0.9 V, and the push sources with about 0.55 V against the VBP diode's 1 V, so both errors have the same sign. VG fell by about 0.8 mV between the end of the zero phase and the hold.

A fifth push device of 1.1 um makes up the difference at typical. The same deck now gives 0.1 uA at typical, -0.7 uA at slow and +0.4 uA at fast.
