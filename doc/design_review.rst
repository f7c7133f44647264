Design review
=============

The LNA's design in slatik architecture was examined in two reviews before any circuit was drawn. A case that holds is mended in the design or its benches at the cause, and no limit of the specification is eased. A case that concerns a part not built yet is carried as a rule in that part's description and stays on the pending list until the part and its rows exist. The table of the first review, DR1 to DR10, comes with the LNA schematic.

Second review
-------------

The cases of the second review were found by reading the architecture and the LNA specification, without simulation. Each was then run as the shortest behavioural ngspice deck that shows it, at tt. The decks are in doc/review. Both cases hold. The LNA is not built yet, so both are carried as rules in its description (LNA, sections Low-frequency loop and Kick bench) and remain pending.

.. list-table::
   :header-rows: 1
   :widths: 4 14 24 30 20 8

   * - Case
     - Where
     - Failing case
     - Study result
     - Rule carried for the LNA
     - Status
   * - 1
     - slatik architecture, LNA, Function (coupling capacitors and servo) and Budgets (settling from EN)
     - The M4 and M3 gate couplings and the Z servo are three high-pass sections inside the gyrator loop Y, M4, Z, M3, whose gain above their corners is T = gm4 RZ, about 15. Three equal sections are stable only below T = 8, so at 30 ns each the loop oscillates near 2.5 MHz. The couplings alone settle with (1 + T) 30 ns = 480 ns, not the budgeted 30 ns.
     - Holds. T = 15 grows with a time constant of 0.594 us at 2.45 MHz, the boundary is T = 8.00, and the couplings alone decay with 480 ns. Staggering the sections to 10, 25 and 30 ns leaves -11 degrees of margin. With the gain below 20 MHz also limited to T/15, the margin is 67 degrees at BAND low and 47 degrees at BAND high, where gm4 is 1.76 times larger, and the loop settles to 10% in 97 and 161 ns.
     - The couplings, the Z servo and the gyrator are designed as one loop with at least 45 degrees of phase margin at every corner and both BAND settings. Settling from EN is budgeted from the closed-loop poles.
     - not built yet
   * - 2
     - slatik architecture, LNA, Benches and figures (kick, enable, sp), and the ring_down row of the specification
     - The 8.8 pF output DC block into 50 ohm passes a 2.5 MHz oscillation at Z 36 dB less than the follower passes the fast kick, so ring_db passes a sustained oscillation as large as the kick. The 50 ns wait is an eighth of its period. The .op, .sp and .noise runs linearise about the operating point, mu starts at 100 MHz, and the enable bench keeps only the tone's component, so no other row is sure to fail. The kick bench names no BAND setting.
     - Holds. The output reads -38.7 dB at 50 ns and -36.0 dB over the following period, and the oscillation at Z must be 6.3 times the kick's peak to fail the row. The 100 ps pulse seeds the slow loop 34 to 46 dB below its fast peak at Z, so at T = 8.5 a loop that still grows stays 43 dB below that peak after 5 us.
     - The kick bench keeps ring_db and also follows Z for 5 us after the pulse at both BAND settings. It fails unless Z's deviation over the last microsecond is at least 20 dB below its deviation between 50 ns and 1 us.
     - not built yet

Review of the change
--------------------

The rules that the second review added to the LNA description were examined as a change to slatik architecture by one reviewer who had only the specification, slatik architecture and the change. Four faults were found. Each was worked through in a study deck, kept in doc/review and run by ``make review``. The rules in the LNA description (sections Low-frequency loop and Kick bench) were amended for each, so the table below gives the fault and the amended rule. The LNA is not built, so each stays open with the rows it bears on (t_en and ring_down) in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 20 8

   * - Fault
     - Severity
     - Failing case
     - Study result
     - Amended rule
     - Status
   * - C1
     - high
     - Enable time at BAND high. The loop's slow pole goes as RC (1 + T). At ss_cold_low the wcs passives and the cold rppd make every RC product 1.196 times longer, and gm4 over M6's output conductance rises from 35 to 38. The staggered example's 161 ns at BAND high then becomes 161 ns x 1.196 x (1 + 28.7) / (1 + 26.4) = 209 ns for the loop alone (a hand calculation from the study figures), beyond the 200 ns row before EN logic and bias start-up are counted. Settling to 10% is also not settling to 1 dB.
     - corner_gain.sp gives gm4/gds6 of 35.2, 29.5, 38.3, 38.9 and 31.6 at tt, ss_hot_low, ss_cold_low, ff_cold_high and ff_hot_high. gyrator_loop.sp gives 97 and 161 ns at tt for the two BAND settings.
     - The slow pole is budgeted at ss_cold_low, BAND high, wcs. For a fixed interval after EN rises the coupling bias resistors are bypassed and the servo runs fast, so the loop starts near its operating point. Settling is judged to 1 dB.
     - not built yet
   * - C2
     - high
     - The loop leaves out M10. Y reaches X through M2's output conductance, and X drives Z through M10's coupling and M10 with the same sign as M4. With the cancellation condition at low frequency, gm10 is 4 to 8 times gm4, so the M10 path adds 5 to 11 to T and a fourth high-pass section.
     - corner_gain.sp gives M2's reverse transfer as 0.078 to 0.113 over the five corners. m10_path.sp, with the M4 path at 26.4 and sections of 0.5, 30 and 30 ns, gives 50.5 degrees at 13.8 MHz without the M10 path, 10.7 degrees at 3.7 MHz with 5 from it and -3.4 degrees at 3.0 MHz with 8.
     - T is (gm4 + A gm10) RZ, and M10's coupling is one of the staggered sections.
     - not built yet
   * - C3
     - medium
     - The margin cannot be measured as written. Three loops share Z (through M4, through M10 and the servo's own loop), so a margin read at M4's gate hides the M10 path. The rule named no frequency range, although the loop also crosses unity near the band, and the crossings outside CI did not judge it.
     - Worked by reasoning from C2; no separate deck.
     - Break at Z and again at the servo output with the gyrator closed, inject voltage and current at each break, judge below 100 MHz, and run the check at the crossings too.
     - not built yet
   * - C4
     - low
     - Kick bench details. The change did not say which figure fails when Z does not decay, Z is no pin and so has no name in an extracted netlist, a fast ring at Z with a Q above about 80 can set the reference and hide a slow loop, and the seeding figure of 50 dB did not match the deck.
     - kick_floor.sp, with the kit's M4, leaves the slow deviation 174 dB down after 5 us when the loop is stable, so the figure is not limited by ngspice's tolerance. z_follow.sp gives 34 to 46 dB for the seeding.
     - The bench prints ring_db as the specification defines it and ring_z_db for the project's own row ring_down_z. Z is labelled on metal. The probe on Z goes through an ideal 50 MHz low-pass. The seeding figure reads 34 to 46 dB.
     - not built yet

The reviewer found no fault in the stability boundary for three equal sections, in the BAND factor of 1.76 or in the 36 dB attenuation of the output DC block at 2.5 MHz.

Study runs
----------

``make review`` copies the decks and the kit's .spiceinit into build/review and runs each there with ``PDK=ihp-sg13g2 ngspice -b DECK``. The figures below were printed by that run. Every deck runs one ngspice thread and has no random sources. The hand calculations beside the printed figures come from the loop's characteristic equation and its residues, or from the circuit's impedances at one frequency.

The loop deck (``gyrator_loop.sp``) models every section as a buffered RC high-pass and the gyrator's gain above the corners as an ideal gain of -T. The bias lines step by 1 V at t = 0. Growth and decay are taken from the envelope one period long, at two zero crossings many periods apart. The gain limit below the band is a shelf from 20 to 300 MHz.

============================ ============ ==================================================
Figure (gyrator_loop.sp)     Printed      Hand calculation
============================ ============ ==================================================
t_crit                       8.000        each equal section at 60 degrees, \|H\| = 1/2, so 8
f_crit                       3.063 MHz    1 / (2 pi 30 ns sqrt 3) = 3.063 MHz
tau_grow_15, f_15            0.594 us,    roots of (1 + st)^3 + 15 (st)^3 = 0: 0.594 us,
                             2.455 MHz    2.455 MHz
tau_decay_7p5                4.05 us      same equation with T = 7.5: 4.05 us
tau_grow_8p5                 4.59 us      same equation with T = 8.5: 4.59 us
tau_decay_two, f_two         480 ns,      (1 + T) 30 ns = 480 ns, 1.284 MHz
                             1.284 MHz
pm_stagger_only (3.74 MHz)   -11.2 deg    180 - (76.8 + 59.6 + 54.8) = -11.2 deg
pm_lo (19.7 MHz)             67.2 deg     180 - (39.0 + 17.9 + 15.1 + 40.8 shelf) = 67.2 deg
pm_hi (12.0 MHz)             46.6 deg     180 - (52.9 + 27.9 + 23.8 + 28.7 shelf) = 46.7 deg
settle_lo                    97 ns        slowest closed-loop pole 42 ns, 2.3 to 3 of them:
                                          96 to 125 ns
settle_hi                    161 ns       slowest closed-loop pole 51 ns: 117 to 152 ns
============================ ============ ==================================================

The output deck (``kick_output.sp``) drives the kit's cap_cmim (76.5 um square, 8.79 pF) and a 50 ohm load from an ideal follower with 65 ohm output resistance, the value the architecture gives for the follower at 2.0 mA. Z carries a kick that lifts it by 1 V and rings at 2.44 GHz with a Q of 6, a 2.5 MHz tone of the same amplitude, and their sum.

============================ ============ ==================================================
Figure (kick_output.sp)      Printed      Hand calculation
============================ ============ ==================================================
kick_pass                    0.434        50 / (65 + 50) = 0.435
slow_pass                    0.00690      2 pi 2.5 MHz 50 ohm 8.79 pF = 0.00690
ring_db                      -38.7 dB     0.00690 cos 44 deg / 0.435, -38.9 dB
ring_db_period               -36.0 dB     0.00690 / 0.435, -36.0 dB
fail_ratio                   6.28         0.1 x 0.435 / 0.00690 = 6.30
============================ ============ ==================================================

The kick deck for Z (``z_follow.sp``) is a behavioural gyrator (gm3' = 2.5 mS, CY = CZ = 530 fF, RZ = 1 kohm) with the two couplings and a servo that returns a low-pass of Z with a loop gain of 100. A 5 fC pulse of 100 ps is placed into Z. Cases 15 and 85 have equal 30 ns sections and T = 15 and 8.5. Cases lo and hi are the staggered example of case 1 at both BAND settings. The hand column uses the residue of the growing pole for a 5 fC impulse and the kick's peak as 5 fC / CZ = 9.4 mV.

============================ ============ ==================================================
Figure (z_follow.sp)         Printed      Hand calculation
============================ ============ ==================================================
tail_early_db_15             +54.4 dB     pole at 0.638 us and 2.45 MHz, 4 us of growth:
                                          +54.5 dB
tail_kick_db_15              +17.3 dB     55 mV at 4.93 us against 9.4 mV: +15.3 dB
early_db_85                  -45.7 dB     pole at 9.31 us, 39 uV at 1 us: -47.6 dB
tail_kick_db_85              -42.9 dB     61 uV at 5 us: -43.8 dB
tail_early_db_85             +2.8 dB      4 us of growth: +3.7 dB
tail_kick_db_lo and hi       below        slowest closed-loop poles 42 and 51 ns, so Z
                             -600 dB      returns to its operating point
============================ ============ ==================================================
