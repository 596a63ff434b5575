Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and
reviewed a second time later by reading the plan and the requirements. Each finding below is a case that
fails on the first plan, worked by hand calculation. No limit was eased. Findings R1 to R9 come from the
first review and R10 to R12 from the second. R13 to R21 come from a third review of the chain as first
built, made by reading its netlists, benches and notes, with two of its figures checked on the rect
bench. R22 to R26 come from a fourth review of the drawn core over corners and mismatch, after a whole
sign-off run in a clean clone, and led to the zero phase. R27 comes from a simulated wake that starts
from the steady power-down state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PON swings the rectifier drains by over a volt and kicks 0.3 to 0.6 pC into each pair gate. With
       rhigh biasing of 12 kOhm on 8 pF the gates recover in about 160 ns, so 15 to 40 mV of common mode
       is left at c6 on the main gates only, and DET stays low at 100 mVppd at typical.
     - serious
     - PMOS cascode between the pair drains and R_D, rppd R_b of about 1 kOhm, and the same R_b and Cc
       network on the replica gates (the replica is a second wk_input), so both recover alike.
     - bias: row gate_common_mode at c6 after 300 ns and 20 us sleeps; chain: gate_cm_diff_mv at c6 of
       every wake
   * - R2
     - With a slope factor of 1.4 to 1.55 and 85% of the input on the gates, R_D I_sum of 1.45 V gives a
       step of 80 to 110 mV at fast, under the 120 mV limit.
     - serious
     - NMOS steering sink on the rectifier output takes about 45% of the idle current, so R_D grows about
       1.8 times while ENV idles near 1.6 V, and the pair runs in weak inversion.
     - rect: step_mv at every corner
   * - R3
     - A main-against-replica current mismatch reaches the latch multiplied by R_D I_sum over the step
       (12 to 14 at fast). With the kit's per-instance draw of L and W, a pair of 250 um2 puts 8 to 13% of
       the step on the offset line, and the fast margin falls to about 2 sigma.
     - serious
     - Each rectifier pair device is 16 separate instances and 800 um2, and the OTA and latch input
       devices are separate instances too. The budget was recomputed at fast.
     - chain with 10 mismatch samples at each corner (detect rows)
   * - R4
     - The ladder taps sit near VDDA minus 0.7 V. A 1.2 V TRIM level leaves a PMOS switch on and never
       turns an NMOS switch on there, so every code gives the same THR.
     - serious
     - TRIM[3:0] goes through four more wk_lsup with outputs at 0 and VDDA, held through power-down,
       driving PMOS tap switches.
     - ladder: all 16 codes through kit buffers and wk_lsup
   * - R5
     - With STROBE launched at c7, clock-to-Q, the up-shifter, the latch at 1 mV, the SR latch, the
       down-shifter and setup take 9.6 to 10 ns of the 10 ns cycle, a path no timing tool sees. A late
       decision leaves the previous DET under a new VALID.
     - serious at slow
     - STROBE rises on the falling edge in c6, 5 ns after TRACK falls, which leaves 15 ns to the capture
       at c8 and costs no wake-up time.
     - chain: a 30 mVppd wake right after a 100 mVppd wake; latch bench at 1 mV
   * - R6
     - After power-on or a long sleep the hold capacitors may start at 0 V. At 50 V/us C_env needs 44 ns
       to reach 2.2 V, and THR loaded directly by C_thr needed about 7 time constants of 9 ns.
     - serious
     - THR is buffered by a second follower, and both followers slew at 140 V/us or more into the hold
       load.
     - chain: the first wake starts from discharged hold nodes
   * - R7
     - At ss, -40 C, VDDA 3.6 V and VDDD 1.08 V the sg13_hv pull-down has about 0.23 V of overdrive
       against a cross-coupled PMOS 1.6 times stronger than at 3.0 V, so a shifter sized at slow does not
       flip and PON never rises.
     - serious
     - Pull-ups limited to about 10 uA by a series PMOS on VBP, so the pull-down wins at any VDDA.
     - lsup: the project's own row at slow with VDDA 3.6 V
   * - R8
     - A 10 mV error on VG moves I_sum by about 20%. The power-down edge also kicks VG, and a 0.1 uA
       keep-alive needs about 7 us to recover it, so each wake would depend on the sleep before it.
     - serious
     - A low-impedance VG driver while powered and for one cycle after, keep-alive branches only in
       power-down, every bias line within 1 mV at c6.
     - bias: row bias_settling, every line at c6 against a 2 us wake, after 300 ns and 20 us sleeps;
       chain: vg_err_mv and vg_spread_mv at c6 of every wake
   * - R9
     - The first CI budget counted 33 chain runs. The model's own runs, the faults and the trim search
       bring it to about 70.
     - minor
     - Budget 70 runs and 150 s a chain run, with short one-wake decks for the model and the trim search.
     - the run times recorded in the README
   * - R10
     - After VDDA ramps up, VG must charge 48 to 64 pF of coupling capacitance through a keep-alive of at
       most 0.3 uA, which takes over 400 us. A wake 50 us after power-up finds VG about 2 V low, the pair
       current several times too high and ENV and THR clipped, so DET is arbitrary. No bench started from
       there, because the operating point starts with VG parked.
     - serious
     - The sequencer holds the VG driver on for PARK_CYCLES after reset is released and defers a wake
       requested in that time. The least time from a valid supply to the first wake is stated in the
       datasheet.
     - pending: a chain run that ramps VDDA and wakes at the stated time
   * - R11
     - The first interface had no line that could keep the VG driver on for the cycle after PON falls, so
       the driver turned off on the same edge that kicks the gates, and the kick stayed on 48 pF with at
       most 0.3 uA to remove it.
     - serious
     - The sequencer has a VGEN output, with an eighth wk_lsup. VGEN rises with PON and falls one cycle
       after PON falls, after an abort too.
     - chain: vg_spread_mv over wakes after 300 ns and 20 us sleeps
   * - R12
     - The VG driver needs an output impedance near 80 Ohm into 48 to 64 pF behind R_b, so it is a
       feedback amplifier, and no bench showed its stability.
     - serious
     - The VG driver's loop, loaded by both real gate networks, is part of the ota_loop bench, whose
       pm_deg is the worst loop.
     - ota_loop: pm_vg_deg, within pm_deg at every corner

Changes after the review
------------------------

The replica gate network's coupling plates are tied to the ladder taps, not to VSS as planned. The
ladder is off in power-down, so both taps fall onto VG in every sleep. With the plates on VSS the
replica gates recovered their differential with 25 to 30 ns and reached only 83% of it at c6, which
put THR at 25% of the step where the taps were set for 42%. With the plates on the taps a tap step
reaches the gates at once. The price is that the replica gates now follow a moving VG within a few
nanoseconds while the main gates follow it with 15 ns, so VG must be still during the track window.
The third review below (R13) covers this change.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The replica's plates sit on the ladder taps, so a VG move reaches the replica gates at once and
       the main gates through R_b with 15 ns. With VG still settling 80 to 100 ns after its driver turns
       on, main minus replica gate common mode at c6 is 1.85 mV at fast and 7.67 mV at slow, which the
       rectifier turns into 0.6 to 3 steps of ENV.
     - serious
     - Three recorded attempts inside the duty-cycled VG scheme (a VIN park of 16 series copies of the
       driver's level shift, a 180 ns track window, shields between the drawn bias generator's switch
       tracks and its VG loop) left VG 3 to 13 mV off at the hold and the 30 mVppd wake asserted at slow.
       The scheme was replaced: see R22 and R23.
     - bias: gate_common_mode; chain: gate_cm_move_mv and vg_move_mv of every wake
   * - R14
     - By hand, sigma of ENV minus THR is 21.6 mV at typical (steering sink 13.7, squaring pairs 13.0,
       ladder sources 6.9, follower mirrors 7.5, latch 1.9), 2.2 sigma at fast for the 30 mVppd case.
     - serious
     - Partly open. The follower mirror and its cascodes are 8 instances a side (follower offset sigma
       5.6 mV before, 1.1 to 1.2 mV after). A steering sink of 16 instances, 640 um2, loaded VBN so much
       that detection failed at typical. Eighteen sink units on a gate line of their own, parked while
       asleep, cut the offset sigma to 4.2, 6.9 and 4.9% of the step, but moved the threshold at slow
       until the 30 mVppd wake asserted, and were taken out. The zero phase (R22) now removes the static
       offsets of the pairs, sinks, R_D and ladder sources, and leaves the followers, the latch and the
       switch residues.
     - offset: offset_sigma over 10 samples at every corner; ota_dc: offset_mv with samples
   * - R15
     - VG is set by a single 2.5 um2 sink, and R_D's corner spread acts against a fixed current, so ENV
       idles at 1.00 V at slow and spreads from 1.25 to 2.17 V over 10 samples at typical, below the
       followers' 1.4 V floor in low samples.
     - serious
     - Replaced by R24. The followers now take a common mid level plus the change of ENV, so ENV's
       idle level only has to stay inside the rectifier's own range.
     - rect: env_idle_level and env_max_level over 10 samples at every corner
   * - R16
     - About 1,400 um2 of PMOS gate drags VBP to VDDA as it ramps, and only a 45 nA keep-alive pulls it
       down, while every wk_lsup pulls up through a limiter on VBP. PON cannot rise for 40 to 140 us
       and the first decision is taken from the latch's power-up state.
     - serious
     - The shifters' limiters are gated from VSS, so no shifter waits for a bias line. RST_N is held
       low until VDDA and VDDD are valid, and from its release the sequencer holds PON and VGEN high
       through a park, so every line settles with its load. The park was 258 cycles (2.6 us) and is 98
       (1.0 us) since VG has its own element with a helper for the park (R23).
     - power_up: start_up_100 and start_up_30 at every corner
   * - R17
     - The plates ride on VGEN, which is already high when EN arrives in the park, so they do not fire
       at that PON edge and VG is 12 to 16 mV low at c6.
     - serious
     - With PON held through the park, a wake asked for in the park starts on its last cycle with no
       PON edge at all, and the plates' edges fall on the park's own. A separate plate output was built
       and removed, because it equalled VGEN in every sequence once the park holds PON.
     - power_up: a wake asked for inside the park; tests/seq: PON and VGEN through the park
   * - R18
     - The chain and ladder decks find no operating point at slow, so slow gives no decision.
     - serious
     - Every whole-top deck starts from both supplies at zero with uic (chain, supply, power_up,
       overload, bias, ladder, offset), so none solves an operating point.
     - every row of those decks at typical, slow and fast
   * - R19
     - ota_loop tied the replica's plates to ground while the design ties them to the ladder taps.
     - moderate
     - The VG driver copy in ota_loop is loaded by the main network on the source, the ladder at
       midscale and the replica network on its taps, in an AC pass of its own. Its margin at slow fell
       from 59.8 to 44.6 degrees with the true load, and a lower impedance at the pass device's gate
       brought it back to 64.3 degrees.
     - the VG driver was removed with R23, and with it the vg_loop bench; VG is now a diode-connected
       element on a capacitor, with no loop
   * - R20
     - SCALE = 0.98 in the ladder's generator corrected a settling shortfall that the plate change had
       removed.
     - moderate
     - SCALE is removed. With the zero phase the codes run from 9% to 67% of the step, and the ladder
       bench judges each code against the step of its own wake.
     - ladder: threshold_midscale at every corner
   * - R21
     - One chain run took 9.3 CPU minutes against the 150 s of R9.
     - moderate
     - Half the timepoints sat in the park, 48 to a clock cycle, behind a kit buffer on a clock that
       only reaches the sequencer's bridge. The clock now comes through 50 ohm with 1 ns edges and each
       burst ends 10 ns after the hold opens. One chain run now takes 3.2 CPU minutes with the drawn
       follower and hold. The whole CI run took 46.7 minutes on 8 cores once the model bench, its
       fault and the trim search were added, over the 45 minutes asked for, and stands in
       signoff/pending.
     - the chain's run time and the whole CI run's, recorded in the README
   * - R22
     - ENV moves about 80 mV for each millivolt of gate common mode, so the 100 mVppd step is worth only
       2.0 to 2.7 mV at the pair gates and the room between the 30 mVppd level and a 40% threshold 0.6 to
       0.8 mV. The pairs' 32 units give 0.16 mV sigma of main against replica, 18.5 mV of ENV. At fast
       the 30 mVppd wake held -9 mV mean with 20 mV sigma, and samples 5, 6 and 8 asserted.
     - critical
     - Every wake zeroes the chain first. Both gate pairs are shorted and the follower inputs are
       clamped to a mid level through 0.5 pF storage capacitors (wk_store). The clamps open at c4, the
       shorts at c5, and the hold is at c11, so the latch compares the change of ENV with the change of
       THR and nothing static between main and replica reaches it. Held ENV minus THR at 30 mVppd now
       has a mean of -40.9, -68.5 and -23.8 mV and a sigma of 5.0, 6.1 and 4.4 mV over 10 samples at
       typical, slow and fast, and every sample decides right (whole CI run on c0d109b, drawn core).
     - chain: detect_30_mismatch and detect_100_mismatch at every corner; offset: offset_sigma
   * - R23
     - VG is handed from the park to a 41 uA driver at VGEN and is still 1.5 to 13 mV off and moving
       0.2 mV/ns at c6. The replica's plates sit on the taps, so its gates follow VG at once while the
       main gates follow through 810 ohm and 18.6 pF, and a zero phase cannot cancel the difference.
     - critical
     - VG now comes from one always-on PMOS element at the pairs' current density (0.3 uA from VBN,
       wk_vg) on 20 pF to VDDA, and a 50 uA copy at the same density helps it only through the park.
       The VG driver and reference left wk_bias. The replica's plates are on VSS, its R_b is on the
       taps, and a shorter R_b with a wider tap tree gives both pairs one common-mode time constant
       (within 0.4% at trim 1000, 0.79 to 1.09 of the main's from 0000 to 1111). A fifth push device
       balances the ladder's push against its pull to 0.1 uA at typical (-0.7 uA at slow, +0.4 uA at
       fast), because VG is the string's only return.
     - chain: vg_move_mv and gate_cm_move_mv from the end of the zero phase to the hold; bias:
       gate_common_mode; overload: overload_vg
   * - R24
     - ENV idles at 0.57 to 1.28 V at slow and 1.63 to 2.73 V at fast over the samples and reaches
       2.89 V at 100 mVppd, outside the followers' 1.4 to 2.2 V.
     - serious
     - The followers take the mid level (0.55 of VDDA, held on 2 pF through the sleeps) plus the change
       of ENV, never its idle level. env_idle_level and env_max_level judge the follower inputs, and
       rectifier_floor and rectifier_ceiling judge ENV against the rectifier's own devices.
     - rect: env_idle_level, env_max_level, rectifier_floor, rectifier_ceiling over 10 samples
   * - R25
     - With the burst present in the zero phase, a 1 Vppd input keeps ENV at its ceiling in both phases
       unless the short leaves under about 0.15 to 0.2 of the differential, and DET then stays low.
     - serious
     - Four 60 um PMOS shorts (about 30 ohm) across each gate pair leave under a fifth of a 1 Vppd burst
       on the gates. The largest input the IP takes is 1 Vppd.
     - overload: overload_detect_1000, and overload_detect_30 for the 30 mVppd wake after it
   * - R26
     - The short's channel charge lands on both gates at release, and during the zero phase the pins
       see about 40 - j100 ohm.
     - serious
     - The identical short sits across the replica's gates, with half-size dummies on each gate of both
       pairs, so the release kick is common to both pairs and decays with one time constant. The
       release is 60 ns (four time constants) before the hold.
     - chain: held margins at every corner; offset: offset_sigma
   * - R27
     - Leakage lifts both follower outputs to VDDA in a long power-down at 85 C; the next wake misses
       100 mVppd at fast.
     - serious
     - A PONB pull-down holds each follower output at VSS.
     - sleep: the sleep_detect rows
