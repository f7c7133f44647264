Design review
=============

The LNA's design in slatik architecture was examined in two reviews before any circuit was drawn, and each change to it since in a review of its own. A case that holds is mended in the design or its benches at the cause, and no limit of the specification is eased. A case that concerns a part not built yet is carried as a rule in that part's description and stays on the pending list until the part and its rows exist.

First review
------------

The first review, DR1 to DR10, was made on slatik architecture before the schematic existed. The table gives each case, the fix as it stands in cells/lna.spice and the benches, and the test or run that covers it. Rows of the specification named here are judged by ``signoff run signoff/lna.toml`` at the five corners, and for S21, S11 and NF over 20 mismatch samples at tt, on the schematic until the layout exists.

.. list-table::
   :header-rows: 1
   :widths: 5 7 26 30 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - By KCL at Y, M3 would carry all of M2's current and its gate would need more than VDD at ss and 85 C.
     - M12 (xm12, with its rppd degeneration xr12) carries about 80 % of M1's current into Y, from an nmos leg of the reference, so M3 runs at 0.28 mA at tt (make lna-op).
     - The saturation-margin check (``make saturation-margin``, in CI), which holds Vds - Vdsat of every signal-path device to 50 mV at the five corners and both BAND settings; on commit c45b035 the least is 50.4 mV (M1 at ss_hot_low, BAND high). The corner optimiser holds the same margin as a constraint (doc/sizing.rst).
   * - DR2
     - high
     - With M3's gate coupled, Z has no DC operating point, and widening M6 does not move the band.
     - The Z servo (xmsa, xmsb2 and their pmos mirror) compares 0.93 of Z, through a low-pass near 120 MHz, with 0.645 of a replica of M7's gate level (ZR) and drives M6's gate, so that Z sits at 0.69 of ZR. BAND switches a second pmos leg into M4's bias through a pmos switch on VDDB (xmsb, xmpl4b).
     - sp rows s21_b1, s21_b2, s11_b1 and s11_b2 at both BAND settings and every corner. The supply bench prints Z's DC level at both settings (z_b1_v, z_b2_v). Servo settling is inside t_en. ``make lna-tune`` prints the peak of S21 at each BAND setting and corner, and tests/test_tuning.py holds the BAND leg's current ratio within 5 % of its design at every corner.
   * - DR3
     - medium
     - Eq. (6) of the study refers noise to an ideally driven input, and misses M1 with R1, M4 and M10.
     - slatik.sizing.noise holds eq. (6) in its consistent form and the full model with the weight (1 + gm2 Rs)^2 at Y and the missing devices (doc/noise_model.rst). The full model works at the analysis frequency, with the devices' capacitances, the couplings, the bias lines and every source at Z and O, because the model with real admittances read 1.7 to 2.2 dB below the noise bench at the first point. The review's passive figures, F = 1.40 against 1.10, follow only with a noiseless M2 and a noisy 500 ohm load, not with the noiseless load that the review names; with a noiseless load both forms give the same F. tests/test_noise_model.py works the case both ways.
     - tests/test_noise_model.py: the model against ngspice .noise of a common-gate stage and of the same with M3 and Rf, within 0.02 dB of each. tests/test_noise_point.py: the model on the LNA's schematic against the noise bench at tt and ss_hot_low in both bands (from 0.011 dB below to 0.032 dB above it in the run of make noise-table on commit 01e055f; the test's limit is 0.5 dB), and each part above 0.05 of F - 1 within 15 % of ngspice's.
   * - DR4
     - medium
     - The noise-cancelling branch at 1.0 mA makes the noise worse; cancelling pays only above gm10 = 1/Rs.
     - M10's current is a sizing variable within the 8 mA total. The schematic runs M10 at 0.52 mA at tt, below the 1.5 mA budget.
     - ``make noise-contributions`` (doc/noise_model.rst, section Rf and the noise-cancelling branch) on commit 01e055f: without M10 and M11, NF is 0.18 to 0.24 dB higher at tt and ss_hot_low in both bands, so the branch pays at 0.52 mA; without Rf it is 1.2 to 1.6 dB higher. Without the branch Z moves 16.3 mV at ss_hot_low and BAND high, past the study's 10 mV, so that point is not compared at equal Z (study:noise_contributions in signoff/pending).
   * - DR5
     - medium
     - Disabled at ff, 85 C and 1.26 V, Z floats high, M7 turns on and M8 alone blocks VDD from VSS.
     - xms12 pulls Z to VSS while EN is low. M6's source hangs from its own header (xms11), the mirror legs from switched rails (VDDB, VSSB), and the EN inverters have two devices in series on each side, so every path from VDD to VSS holds two off devices.
     - i_off at every corner; ff_hot_high is the worst.
   * - DR6
     - high
     - With EN low the reference current kept flowing, and the row counted VDD alone.
     - IBIAS passes a transmission gate (xms1n, xms1p) that opens while EN is low, and NREF is pulled to VSS. The benches feed IBIAS from a pmos mirror on its own supply, and the supply bench adds the pin's current to VDD's.
     - i_off and i_on at every corner.
   * - DR7
     - high
     - mu judges only the ports, and an enable bench that reads the output's amplitude passes an internal oscillation.
     - The kick bench places 5 fC into Z at both BAND settings and prints ring_db and ring_z_db (the project's row ring_down_z). The enable bench measures only the tone's own Fourier component (slatik.bench.enable).
     - ring_down and ring_down_z at every corner. tests/test_bench_post.py holds both scripts to growing and decaying sinusoids, limits on both sides and garbled records.
   * - DR8
     - medium
     - The headroom corner was only a crossing after sizing, so a point chosen without it fails there.
     - ss_cold_low is one of the five locked corners and runs with every other.
     - Every signoff run, the saturation-margin check in CI and the corner optimiser, which judges every trial at the five corners (doc/sizing.rst).
   * - DR9
     - medium
     - At L = 0.13 um the input resistance grows with ZY, and the first point of slatik architecture maximised ZY.
     - slatik.sizing.noise.input_resistance gives (rds2 + ZY) / (1 + (gm2 + gmb2) rds2). The first point runs Rf at 350 ohm with M3 at 0.28 mA, so that Rf + 1/gm3 is near 550 ohm, above the 400 ohm of slatik architecture, and S11 at BAND high misses at ss_hot_low and ss_cold_low (signoff/pending). With the kit device at 2 mA the input resistance at ZY = 500 ohm is 66.0 ohm, by the model and by .sp alike (rin_500 of the common-gate deck that ``pytest tests/test_noise_model.py -k input_resistance_against_sp`` runs, mos_tt, 27 C, commit 7c6968d). Against 50 ohm that gives S11 = 20 log10(16/116) = -17.2 dB, not the review's -9.6 dB; tests/test_noise_model.py shows the -10 dB crossing with a device of lower rds2.
     - s11_b1 and s11_b2 at every corner and over mismatch. tests/test_noise_model.py holds the model to .sp of a common-gate stage at ZY = 300 and 500 ohm within 1 %.
   * - DR10
     - medium
     - ngspice makes source noise at the circuit temperature, so a .sp figure read against .noise at the same temperature cannot see the error at 85 C.
     - The noise bench sets the source resistor to 290 K by dtemp, which adds to the circuit temperature. A resistor's temp= counts from the nominal temperature of 27 C in ngspice 45, neither from the circuit temperature nor as an absolute value, so temp=16.85 gives 317 K of noise at both -40 and 85 C (tests/cases/noise/resistor_temp.sp, run by ``pytest tests/test_resistor_temperature.py`` on commit 95a0612). The sp bench converts its figure with F290 = 1 + (F - 1) T / 290 K and prints it as nf_sp_b1_db and nf_sp_b2_db.
     - tests/test_lna_benches.py: the noise bench against the converted .sp figure on the LNA at tt and ss_hot_low within 0.1 dB, and both benches on a 50 ohm series resistor and a 6 dB pad against the hand figures 1 + T / 290 K and 1 + 3 T / 290 K at three corners.


Second review
-------------

The cases of the second review come from a reading of the architecture and the LNA specification, without simulation. Each was then run as the shortest behavioural ngspice deck that shows it, at tt. The decks are in doc/review. Both cases hold, and both are carried as rules in the LNA description (sections Low-frequency loop and Kick bench). The status column says how far the schematic keeps them.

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
     - built: the staggered couplings, the fast start and the loop-margin check (``make loop-margin`` in CI) hold 45 degrees at every corner and both BAND settings on commit 01e055f (least 53.9 degrees), and t_en is met (greatest 144.9 ns); with FAST held high the servo's loop misses 45 degrees (least 12.8 degrees, check:fast_start_loop)
   * - 2
     - slatik architecture, LNA, Benches and figures (kick, enable, sp), and the ring_down row of the specification
     - The 8.79 pF output DC block into 50 ohm passes a 2.5 MHz oscillation at Z 36 dB less than the follower passes the fast kick, so ring_db passes a sustained oscillation as large as the kick. The 50 ns wait is an eighth of its period. The .op, .sp and .noise runs linearise about the operating point, mu starts at 100 MHz, and the enable bench keeps only the tone's component, so no other row is sure to fail. The kick bench names no BAND setting.
     - Holds. The output reads -38.7 dB at 50 ns and -36.0 dB over the following period, and the oscillation at Z must be 6.3 times the kick's peak to fail the row. The 100 ps pulse seeds the slow loop 34 to 46 dB below its fast peak at Z, so at T = 8.5 a loop that still grows stays 43 dB below that peak after 5 us.
     - The kick bench keeps ring_db and also follows Z for 5 us after the pulse at both BAND settings. It fails unless Z's deviation over the last microsecond is at least 20 dB below its deviation between 50 ns and 1 us.
     - built: benches/lna_kick.sp prints ring_db and ring_z_db at both BAND settings, and ring_down_z is the project's row; Z is labelled on metal once the layout exists

Review of the change
--------------------

The rules that the second review added to the LNA description were read as a change to slatik architecture, against the specification and slatik architecture alone. Four faults hold. Each but C3, which follows from C2, is worked through in a study deck, kept in doc/review and run by ``make review``. The rules in the LNA description (sections Low-frequency loop and Kick bench) were amended for each, so the table below gives the fault and the amended rule. The status column says how far the schematic keeps each amended rule, on commit 01e055f.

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
     - built: the fast start ends on Z's window after a dwell, with an upper bound, and the servo runs on an 80 uA tail; t_en is met at every corner (greatest 144.9 ns, ff_hot_high, BAND high)
   * - C2
     - high
     - The loop leaves out M10. Y reaches X through M2's output conductance, and X drives Z through M10's coupling and M10 with the same sign as M4. With the cancellation condition at low frequency, gm10 is 4 to 8 times gm4, so the M10 path adds 5 to 11 to T and a fourth high-pass section.
     - corner_gain.sp gives M2's reverse transfer as 0.078 to 0.113 over the five corners. m10_path.sp, with the M4 path at 26.4 and sections of 0.5, 30 and 30 ns, gives 50.5 degrees at 13.8 MHz without the M10 path, 10.7 degrees at 3.7 MHz with 5 from it and -3.4 degrees at 3.0 MHz with 8.
     - T is (gm4 + A gm10) RZ, and M10's coupling is one of the staggered sections.
     - built: M10's coupling has 40 kohm, as M4's, against 10 kohm for M3; the break at Z takes in the M10 path, and its margin is bounded at 180 degrees by a least return difference of 3.4 or more
   * - C3
     - medium
     - The margin cannot be measured as written. Three loops share Z (through M4, through M10 and the servo's own loop), so a margin read at M4's gate hides the M10 path. The rule named no frequency range, although the loop also crosses unity near the band, and the crossings outside CI did not judge it.
     - Follows from C2 by reasoning, with no deck of its own.
     - Break at Z and again at the servo output with the gyrator closed, inject voltage and current at each break, judge below 100 MHz, and run the check at the crossings too.
     - built: slatik/check/loop_margin.py, run by ``make loop-margin`` in CI at the five corners and both BAND settings; the crossings outside the five corners are not run (study:crossings)
   * - C4
     - low
     - Kick bench details. The change did not say which figure fails when Z does not decay, Z is no pin and so has no name in an extracted netlist, a fast ring at Z with a Q above about 80 can set the reference and hide a slow loop, and the seeding figure of 50 dB did not match the deck.
     - kick_floor.sp, with the kit's M4, leaves the slow deviation 174 dB down after 5 us when the loop is stable, so the figure is not limited by ngspice's tolerance. z_follow.sp gives 34 to 46 dB for the seeding.
     - The bench prints ring_db as the specification defines it and ring_z_db for the project's own row ring_down_z. Z is labelled on metal. The probe on Z goes through an ideal 50 MHz low-pass. The seeding figure reads 34 to 46 dB.
     - built, but for the label on Z, which comes with the layout

The same reading showed no fault in the stability boundary for three equal sections, in the BAND factor of 1.76 or in the 36 dB attenuation of the output DC block at 2.5 MHz.

Review of the change after the first schematic
----------------------------------------------

The change that splits the schematic into lna_core and lna_bias, holds the low-value resistors as the units the layout draws, ends the fast start on the loop's own state and measures the bench cost on the first extracted cell was read against the specification and slatik architecture alone. Five faults hold. The table gives each, with its fix and the test or run that covers it. CR4 was covered first; CR1, CR2, CR3 and CR5 are covered since lna_core was drawn, by the tests and runs that the table names.

.. list-table::
   :header-rows: 1
   :widths: 4 6 30 30 30

   * - Fault
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - CR1
     - high
     - Once lna is split, the operating-point deck and every own check that reads a path under xdut (the saturation margin, the loop-margin breaks, the noise model's operating point, ``make lna-op``) reads a device or node that no longer exists, and may read nothing or something else without failing.
     - The split keeps every own figure, and a path that is not found fails the check.
     - Every own check reads devices and nets by their path below lna and looks each up in the schematic before ngspice runs. A renamed or moved device, a net that is not there or a device of another kind fails in tests/test_saturation.py, tests/test_loop_margin.py, tests/test_noise_point.py, tests/test_noise_contributions.py, tests/test_tuning.py, tests/test_lna_op.py and tests/test_sizing.py. The before-and-after runs of ``signoff run``, ``make lna-op``, ``make saturation-margin``, ``make loop-margin`` and ``make noise-table`` on commits 0c9e1b9 and f916b7a are in the LNA description, section Schematic split, with the cause of every move past print precision.
   * - CR2
     - medium
     - With the servo in lna_bias, Z runs about 100 um to the sense divider. At about 0.1 fF/um that adds 10 fF to Z, a few percent of its capacitance, and lowers the band by about 2 %, where band 2's peak has little room.
     - The sense divider and low-pass (xrzs, xrzb, xczs) sit in lna_core beside Z, so that only ZS crosses to lna_bias, and Z is labelled in the top cell for the kick and supply probes.
     - xrzs, xrzb and xczs are in lna_core since commit 788dc5b, Z is lna's own net, labelled on its Metal4 trunk in lna_core, and the benches' probes v(xdut.z) read it unchanged (LNA description, section Schematic split). ``python -m slatik.layout_study capacitance`` on commit b5af3d3 gives the block's wiring at Z as 134.7 fF by Magic and 134.9 fF by hand, far past 10 fF, because of the routing style rather than the servo's divider; listed as study:core_parasitics.
   * - CR3
     - high
     - The sizing tool writes Rf as one rppd. Drawn as four series units it gains a contact head a unit, about 15 % more resistance after extraction, while LVS merges the units and passes. gm3' falls and S11 at BAND high moves out; R1 and R12 likewise.
     - The schematic holds R1, R12 and Rf as the units that the layout draws (count, w, l and join), and the sizing tool writes them in that form.
     - cells/lna.spice holds R1, R12 and Rf as two or four parallel units of w = 2 um since commit 788dc5b, read by ``slatik.netlist.resistor_units`` (tests/test_netlist.py), written in that form by the sizing tool (tests/test_sizing.py) and drawn unit for unit by layout/lna.py (tests/test_lna_layout.py redraws Rf at a new unit length). LVS of lna_core passes in ``signoff run signoff/lna.toml``, and ``signoff extract`` gives Rf's two units as rppd of w = 2 um and l = 4.56 um, as in the schematic, so the units gain no contact head; the wiring at their ends is extracted apart.
   * - CR4
     - high
     - A fast start that ends on the loop's state may never end (the servo at its limit at a slow corner, an offset beyond the window) and hold the gyrator open, so that the output settles to a low steady tone and t_en reads short and passes. A window detector also fires as Z first crosses its target mid-slew and releases the loop into ringing.
     - The release comes after ZS has stayed within 40 mV of ZREF for about 40 ns, and an upper bound of about 180 ns at tt ends FAST whatever the window does. Both are timed by reference current into gate capacitance, so neither follows the rppd or MIM corner. The enable bench prints the final tone gain against the ac S21 at the same corner and band, FAST at the end of the record and the release time, and fails on a difference over 0.5 dB or FAST still high. t_en's second calculation takes the release and the loop's closed-loop poles from the loop-margin check.
     - tests/test_bench_post.py (gain 0.48 and 0.52 dB either side of S21, FAST at 0.59, 0.60 and 0.61 V, a FAST that never rises, the last of two falls in both orders), tests/test_lna_enable.py (a window that never fires ends at the bound, 180 ns at tt against 138 ns by the window; t_en between half and all of the release plus the poles' settling at tt), and the t_en row of ``signoff run signoff/lna.toml`` on commit 01e055f (met, 126.4 to 144.9 ns, with the tone's gain within 0.09 to 0.25 dB of S21 and FAST below 1 mV at the end at every corner).
   * - CR5
     - high
     - The kick and enable benches first meet an RC netlist when the whole LNA is drawn. A twofold slow-down then puts a bench at its time-out, and a time-out fails.
     - The first layout issue runs enable and kick once at tt on lna_core's extracted netlist, records wall time and peak memory, and projects .ci/run's time with five corners, the samples and the fault copies before the whole LNA is drawn.
     - ``make layout-study`` ran enable and kick at tt on lna_core's extracted netlist: 47.6 and 10.7 min with 97 and 95 MB, against 78 and 23 s on the schematic, and p1db 81.7 min. The projection for the whole LNA (about 93 minutes on 8 cores) is past CI's limit and is listed as study:ci_time (LNA description, sections Bench time and memory and Area); .ci/run's time is in the note of every LNA issue.

Review of the schematic's second point
--------------------------------------

The change of this release (the BAND leg on its own rail side, Z at 0.69 of ZR, M7's gate coupled, M6 at a larger overdrive, an 80 uA servo tail and the fast start released by Z's window) was read against the specification and slatik architecture alone, with ngspice runs of the netlist at commit 381fbd9 at the five corners and at crossings. Ten faults were reported. The table gives each, and how it stands on commit 01e055f.

.. list-table::
   :header-rows: 1
   :widths: 5 6 30 30 29

   * - Fault
     - Severity
     - Failing case
     - Fix
     - Status
   * - CRC1
     - high
     - M4 keeps less than 50 mV above saturation at BAND high: 43 mV at tt, 33 mV at ss_hot_low, and 25 to 0.8 mV at three crossings, because VCAS is still ZR while M4's current rose and M5 stayed at 80 um. The first schematic gave 20 mV at tt.
     - Widen M5 (at 160 um, M4 at least 54 mV and M5 at least 69 mV at the corners and crossings, for 0.13 mA), or give VCAS its own replica of M5 on M4.
     - mended by the corner optimiser's sizes (M5 100 um, M4 166 um, M4's legs 20.8 and 38.5 um): M4 keeps 50.6 mV at ss_hot_low and 58.5 to 62.1 mV at the other corners at BAND high (``make saturation-margin`` on commit c45b035); the crossings are not run (study:crossings)
   * - CRC2
     - high
     - Narrowing M3 to 60 um lowers Y at ss_hot_low from 0.479 to 0.457 V, so M2's margin falls from 61 to 40 mV at BAND high (37 mV at BAND low). M1 was already below 50 mV (22 mV at ss_hot_low) before the change.
     - Keep M3 near 94 um, or win the drop back in Rf or M3's current density.
     - mended by the corner optimiser's sizes: M2 keeps at least 55.5 mV and M1 at least 50.4 mV at every corner and BAND setting (``make saturation-margin`` on commit c45b035)
   * - CRC3
     - high
     - At ss_hot_low and BAND high the servo's output, M6's gate, must reach 0.246 V, 0.12 V above the tail node: the output device and the tail are in triode, ZS settles 29 mV below ZREF, outside the 25 mV window, and the bound releases FAST at 161 ns.
     - Give the servo's output the range to reach about 0.1 V, or size M6 so that its gate stays above about 0.35 V, and check the servo's error at every corner and band.
     - partly mended: the window is 40 mV wide, so the window releases FAST there at 139 ns on commit 01e055f; the servo still sits at its lower limit, with Z 30 mV low, and the servo's error has no check of its own (check:servo_error)
   * - CRC4
     - medium
     - With mismatch the 25 mV window is too narrow: an offset of 6.4 mV at ff_hot_high and 11.7 mV at tt at the lower comparator reads ZS as outside at BAND high, against an estimated offset sigma of 4.8 mV. Inside the window the comparators' outputs sit at 0.3 to 0.53 V, near the inverters' threshold.
     - Centre and widen the window (for example to 40 mV), use larger input devices, and give the outputs the swing to reach the rails.
     - partly mended: the window is 40 mV wide; the comparators and their swing are unchanged, and no enable run is made over mismatch samples (check:enable_mismatch)
   * - CRC5
     - medium
     - The upper bound follows the MOS corner and VDD: 146 ns at ss_cold_low, 176 ns at tt and 213 ns at ff_hot_high, because the pmos gate capacitor passes from depletion into inversion and the NAND's threshold follows VDD. At ff_hot_high a window that fails holds FAST past 200 ns.
     - A capacitor with a flat C(V), a MIM or a MOS held in inversion over the ramp, and a trip level derived from the reference, with bound plus settling under 200 ns at every corner.
     - open: the bound is unchanged; an nmos gate held in inversion would leak through its oxide while EN is low, and a MIM follows the passive corner; a bound past 200 ns fails the enable row rather than passing it (check:fast_start_bound)
   * - CRC6
     - medium
     - The sense low-pass at ZS lies at 108 MHz, not two decades below the band, and its 2.7 kohm resistor loads Z at RF: S21 is 1.0 to 1.3 dB lower than with the sense isolated at RF.
     - Tap ZREF at the ratio Z needs and make the sense resistor 20 to 40 kohm for a corner of 18 MHz or lower, then recheck the loop margin.
     - partly mended: the sense resistor is 10.4 kohm, which recovers 0.7 to 0.9 dB of S21; the corner stays near 120 MHz, because the servo crosses unity at 14 to 49 MHz, and 20.8 kohm gave 36 degrees of margin (LNA description, section Z servo; study:servo_lowpass)
   * - CRC7
     - high
     - NF still misses 7 dB at 85 C (7.48 and 7.35 dB at ss_hot_low, 7.46 and 7.32 dB at ff_hot_high), and band 1 is 0.08 to 0.12 dB worse than before the change.
     - List the rows, or reduce M6's and M12's noise, for example by degenerating M6 in its new headroom, and size with the hot corners binding.
     - open: four studies of the corner optimiser (doc/sizing.rst, section Attempts) hold every other row and the 50 mV margin at best at 7.52 and 7.38 dB at ss_hot_low (commit c45b035); listed in signoff/pending; M6's degeneration is not tried yet
   * - CRC8
     - low
     - i_on at 1.2 V is 7.61 mA at ff_hot_high and 7.79 mA at the crossing ff, 85 C, wcs, so a reference 2.7 % high there reaches 8 mA. M6 carries 2.86 mA at BAND high against the plan's 1.0 mA for M4, M5 and M6.
     - Trim the BAND-high leg or M8's current, and state the IBIAS tolerance that the row assumes.
     - partly mended: M4's legs are 5 % smaller, and i_on is 7.53 mA at ff_hot_high on commit 01e055f and 7.37 mA on the sized point (commit c45b035); M6, which carries both M4's and M11's current, carries 1.38 mA at BAND low at tt on 01e055f, and 2.53 mA at BAND high at ss_hot_low on c45b035; at the crossings at 1.2 V on commit 6fdcf6a i_on is at most 7.54 mA (ff, 85 C, wcs), and reaches 8 mA there with IBIAS about 6 % high (LNA description, section Crossings; study:ibias_tolerance)
   * - CRC9
     - low
     - The dwell timer runs before the window comparators are biased: at ss_cold_low TD falls to 0.76 V within 20 ns of EN, and the comparators read outside only because M3's coupling kicks Z up; without the kick the timer would trip before about 40 ns.
     - Hold the dwell's reset until the window's reference is valid, or make unbiased comparator outputs read as outside.
     - mended: the comparators' outputs are pulled high, which reads as outside, while EN is low, and stay there until their tails are biased
   * - CRC10
     - low
     - The switched leg's source is its own node, so it cannot share the source strap of the PREF mirror row and must be drawn as a group of its own, further from the master, with more leg mismatch.
     - Draw the leg and its switch as their own common-centroid group beside the master, or switch the leg's gate instead of its source.
     - open: the layout comes with the layout issues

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
