# wk_rect: arrayed steering sink loads VBN

The steering sink XK was rebuilt as 16 instances of 5u/8u (640 um2 in strong inversion) to cut its share of the offset, and the VG reference as half a rectifier with 16 copies of the driver's sense device and sink. With both, the whole chain at typical missed the 100 mVppd wakes: held ENV minus THR was -82 mV at the worst 100 mVppd hold, against +130 mV before, and VG spread by 23 mV over the six wakes (`signoff sim signoff/wacten.toml chain --corner typical --samples 0`, schematic). The fast corner failed the same way (-53 mV).

With the old sink and the new reference the same run detected again (+85 mV and -120 mV, VG spread 3.7 mV), and with the new sink and the old reference it failed worse (-516 mV). The sink array's gate capacitance hangs on VBN, which is kicked 10 to 40 mV low around each wake, so the main and replica sinks follow a moving line while VG's loop and the followers' tails are disturbed too.

Both blocks went back to their earlier netlists. A large sink needs its own gate line, buffered or decoupled from VBN, before it can replace the single device.
