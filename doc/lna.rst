LNA
===

The LNA is the inductorless tunable amplifier for 1.80 to 1.88 GHz and 2.40 to 2.48 GHz described in slatik architecture, section LNA. It is not built yet. This description holds the rules that the project adds to that design, and grows with the schematic.

Low-frequency loop
------------------

At 1.2 V the gyrator cannot be DC-coupled, so M4's gate is coupled from Y and M3's gate from Z through MIM capacitors with rppd bias resistors, and the Z servo holds Z's DC level through M6. M10's gate is coupled from X in the same way, and X follows Y through M2's output conductance, with a reverse transfer gds2 / (gm2 + gmb2) of 0.078 to 0.113 over the five corners at 2 mA. Each coupling and the servo therefore acts as a high-pass section inside one loop that closes through Z. Above their corners and below the band, its gain is T = (gm4 + A gm10) RZ, where A is M2's reverse transfer. The M4 path is about 15 at BAND low and, because gm4 scales with the square of the resonance frequency, about 1.76 times larger at BAND high. The M10 path adds 5 to 11 that do not change with BAND.

The couplings of M3, M4 and M10, the Z servo and the gyrator are designed as one loop. The loop keeps at least 45 degrees of phase margin below 100 MHz at every corner, at the crossings and at both BAND settings, and BAND high is the harder case. Three equal sections would be stable only for T below 8, and staggering the corners within the budgeted time constants does not give the margin on its own, so the corners are staggered and the loop gain below the band is limited as well. The margin has no row in the specification, so it is a constraint of the sizing and a schematic-level check of the project's own, like the saturation margin. The check breaks the loop at Z, which every path shares, and again at the servo's output with the gyrator closed. It injects both voltage and current at each break, because the coupling nodes are of high impedance.

Settling from EN is budgeted from the closed-loop poles of this loop, not from the single RC products of the couplings and the servo. Its slow pole lies near RC (1 + T), so it is budgeted at its worst corner: ss_cold_low at BAND high, with wcs passives. For a short settling time, EN starts the loop near its operating point. For a fixed interval after EN rises, the coupling bias resistors are bypassed and the servo runs with a fast time constant. Settling is judged as the enable row defines it, to 1 dB of the tone's amplitude, which is 10.9% of it.

Enable bench
------------

The enable bench drives RFIN with a -40 dBm tone at band centre, 1.84 GHz at BAND low and 2.44 GHz at BAND high, and steps EN from 0 V to VDD after a few nanoseconds. For each BAND setting the deck linearizes the transient and writes a wrdata file, with wr_singlescale and wr_vecnames set, of the columns time, en and out, where out is RFOUT across the 50 ohm load. The post-processing script takes one FILE:HZ argument for each band, BAND low first, and reads the files from ``$SIGNOFF_DIR``, or from the current folder when it is unset::

    post = "python3 -m slatik.bench.enable enable_b1.txt:1.84e9 enable_b2.txt:2.44e9"

EN's threshold is half of its last sample (0.6 V at 1.2 V), so that it follows VDD, and its crossing is interpolated between samples. The tone's amplitude at time t is the magnitude of 2 / Tw times the integral of v exp(-j 2 pi f t) over the trailing window Tw of 8 tone periods. It is integrated by the trapezoidal rule with the window's start interpolated, so that the window spans the periods exactly. The window delays the reading by about half its length, 2.2 ns at 1.84 GHz. The final value is the amplitude over the last window of the record. t_en runs from EN's crossing to the moment after which the amplitude stays within 1 dB of the final value, interpolated between samples. It is negative if the amplitude is already within 1 dB before EN crosses, and is printed as it is.

========================== ===== ==========================================
Figure                     Unit  Value
========================== ===== ==========================================
t_en_b1_ns, t_en_b2_ns     ns    t_en of each argument, in order
t_en_ns                    ns    the greatest over the arguments
========================== ===== ==========================================

Only the tone's own component counts, but an oscillation at another frequency leaks through the rectangular window, and the leak beats against the tone. By hand calculation the window passes up to 9 % of a 1.2 GHz oscillation's amplitude into the 1.84 GHz component, and 2 f_osc / f_tone of a slow one (0.27 % at 2.5 MHz). An oscillation that moves the component by more than 0.1 dB fails the run, as below, and a smaller one shifts t_en by its leak.

The script prints no figure and exits non-zero, with a message on standard error that names the band and the file, when:

- an argument is not FILE:HZ with a positive frequency in Hz
- a file is missing or empty, its header is not exactly ``time en out``, or a row holds the wrong number of columns or a value that is not a finite number
- the time step is not uniform to within 0.1 % of a step and the rounding of the printed time
- the step gives the tone fewer than 8 samples a period
- EN does not start below its threshold, ends at 0 V or below, or falls back below its threshold
- the record runs less than 4 windows after EN's crossing
- the final amplitude is below 1 uV, so that the output holds no tone
- the amplitude over the windows that end in the last quarter of the record spreads by more than 0.1 dB, so that there is no final value
- the amplitude never leaves the 1 dB band, so that the settling cannot be timed

Kick bench
----------

The kick bench runs with EN high and no tone, at both BAND settings. A 100 ps current pulse of 5 fC is placed into Z, which is labelled on metal in the layout so that the pulse and the probe reach it in the extracted netlist. The bench prints ring_db as the specification defines it, the output amplitude 50 ns after the pulse relative to its peak, which judges the fast ringing of the gyrator.

The bench also follows Z's deviation from its operating point for 5 us after the pulse, through an ideal 50 MHz low-pass on the probe, so that the fast ringing does not set the reference. It prints ring_z_db, the largest deviation over the last microsecond relative to the largest deviation between 50 ns and 1 us. The project's own row ring_down_z in signoff/lna.toml holds it to at most -20 dB. The pulse seeds the low-frequency loop 34 to 46 dB below its own peak at Z, and a loop that grows slowly would stay below that peak for the whole 5 us. In the study model a 5 fC pulse lifts Z by about 8 mV and leaves the slow deviation at 40 to 120 uV, well above ngspice's default voltage tolerance of 1 uV.

The output alone cannot judge the low-frequency loop. The 8.8 pF DC block into 50 ohm passes a 2.5 MHz oscillation at Z about 36 dB less than the follower passes the fast kick.

For each BAND setting the deck writes a wrdata file, in the same form as the enable bench, of the columns time, out, zf and kick: RFOUT, node Z after the low-pass, and the injected current. The post-processing script takes the files in the order BAND low, BAND high::

    post = "python3 -m slatik.bench.kick kick_b1.txt kick_b2.txt"

The pulse starts at the first sample where the current exceeds 1 % of its peak, so the deck's step must resolve the 100 ps pulse. The values of out and zf at the sample before it are the references of their deviations. The peak is taken over the first 50 ns only, so that a growing ring reads above 0 dB. The 5 ns window at 50 ns holds 9 periods of a 1.8 GHz ring, so it contains a crest of either band's ring.

========================== ===== ==========================================
Figure                     Unit  Value
========================== ===== ==========================================
ring_b1_db, ring_b2_db     dB    20 log10(a50 / peak), where peak is the
                                 largest deviation of out from the pulse's
                                 start to 50 ns after it, and a50 the
                                 largest over the 5 ns that follow
ring_z_b1_db, ring_z_b2_db dB    20 log10(late / early), where late is the
                                 largest deviation of zf over the last
                                 microsecond of the record, and early the
                                 largest from 50 ns to 1 us after the pulse
ring_db, ring_z_db         dB    the greatest of each over the files
========================== ===== ==========================================

The script prints no figure and exits non-zero when a file cannot be read, as for the enable bench, or when:

- ``kick`` is zero throughout, or the pulse starts at the first sample
- the record runs less than 5 us after the pulse
- the step leaves fewer than 4 samples in the 5 ns window
- ``out`` does not move in the 50 ns after the pulse
- a deviation is exactly zero over its window, so that its ratio has no finite value in dB
