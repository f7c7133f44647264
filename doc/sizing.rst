Sizing
======

The LNA's sizes come from the corner optimiser, slatik/sizing/optimise.py. It runs Optuna's TPE sampler over a set of knobs, each of which sets one or more instance parameters of cells/lna.spice, and judges every trial by ngspice at the corners of its study. The figure to be minimised is the worst noise figure over the study's corners and both bands. A trial that misses any other binding row, or the saturation margin, at any corner is infeasible.

Trials
------

A trial writes the schematic with its knobs into its own run folder and runs one deck at each corner of the study. The deck is the sp bench's circuit (benches/lna_sp.sp) with the corner's model sections, temperature and VDD, and a control block of the optimiser's own. At each BAND setting it runs an operating point, from which the saturation margin of every signal-path device is read as the saturation-margin check reads it (slatik/check/saturation.py), S-parameters at 1.80, 1.84 and 1.88 GHz (2.40, 2.44 and 2.48 GHz at BAND high) and a sweep from 0.1 to 10 GHz for the stability factor. NF comes from the .sp analysis's noise figure, taken to a 290 K source as the sp bench does. Last, VDD is set to 1.2 V and the current into VDD and IBIAS is read at both BAND settings for i_on. ``tests/test_sizing.py`` runs the deck at tt on the schematic beside the noise, supply and sp benches and requires NF and i_on within 0.01 and S21, S11 and mu within 0.001 of the benches' figures.

The rows and their limits are read from signoff/lna.limits.toml:

============ ============================= ===========================
Row          Figure                        Held
============ ============================= ===========================
s21_b1/b2    least S21 over the band       at least 12 dB
s11_b1/b2    greatest S11 over the band    at most -10 dB
nf_b1/b2     greatest NF over the band     at most 7 dB (the objective)
i_on         greater of the two bands      at most 8 mA at 1.2 V
stability    least mu, both bands          at least 1
saturation   least Vds - Vdsat             at least 50 mV
peak_b1/b2   peak of S21 at tt             inside the band
============ ============================= ===========================

The last row is the project's own. The peak is taken from the parabola through S21 at the band's edges and centre, in half-bands from the centre, and a parabola with no maximum counts as a peak four half-bands from the centre, outside the band. Without it, a first run of the corner-aware study (optimiser of commit 98d3dc1, not kept) chose a point whose band-1 peak lay at 1.773 GHz at tt by ``make lna-tune``, while S21 still held 12 dB over the band. i_off, t_en and the kick's rows are not simulated in the trials, because their benches take 20 to 80 s a corner. They are run on the chosen point by ``signoff run`` (section Chosen point).

A violation is measured in a scale for each row (1 dB for S21 and S11, 0.5 dB for NF and i_on's 0.5 mA, 0.1 for mu, 10 mV for the margin, a quarter band for the peak). The sampler ranks infeasible trials by their summed violation. A crashed ngspice run, one that passes its 300 s time-out, or output that cannot be read fails the trial, which Optuna then keeps as FAIL and never ranks.

Studies
-------

A study's settings (``sizing/*.toml``) give its knobs, corners, budget of trials, batch size, seed and number of workers. Trials are asked in batches of eight and told in the order they were asked, so a study with the same seed and budget repeats exactly whatever the number of workers and however the runs finish (``tests/test_sizing.py`` runs a stand-in study with two workers and with one). Each ngspice run has its own folder and one thread, and the workers share the cores. A progress line after each batch gives the trials done, the feasible ones and the worst-corner figures of the best. The study is kept in Optuna's RDB storage, by default an SQLite file in its run folder, so a stopped study resumes where it ended. Several machines can share one study through ``--storage`` with a database URL, and each then asks its own batches.

The first trial of every study is the schematic as it stands. The chosen point is the feasible trial with the least worst NF. Where no trial is feasible, it is the trial with the least worst NF among those that hold every row except NF, so that a constraint is never traded for noise, and where none does, the trial with the least summed violation.

::

    make sizing            # the two studies, then each chosen point at every locked corner
    make sizing-attempts   # the second and third attempts at the NF rows
    python -m slatik.sizing.optimise write sizing/corners.toml --folder build/sizing/corners

``write`` puts the chosen point's sizes into cells/lna.spice and adds a comment line naming the tool, the study and the trial. CI runs only ``make sizing-smoke``, three trials of the corner-aware study.

Knobs
-----

The knobs of sizing/lna_knobs.toml are below, with the schematic that the studies started from (commit 01e055f) and the chosen points of the corner-aware study (c 289), the typical-only study (t 209) and the fourth attempt (l 177, now in cells/lna.spice). A fingers knob sets ng and a width of 2 um a finger. Lengths, widths and their ranges are in um. Where a replica must follow its device, the knob sets both, with a fixed factor: R1 with xrb1, R12 with xrb12, and the two pmos legs of M4's bias (xmpl4, xmpl4b), whose ratio sets the BAND step. Written lengths are rounded to the 5 nm grid.

R1, R12 and Rf are held as rppd units in parallel and xrzb as four units in series (LNA description, section Schematic split). A knob sets such a resistor as the one that its units stand for, on every unit: r1_l, r12_l and rf_l are the length of each unit, and z_sense_l is xrzb's total length, of which each unit is written a quarter on the grid and read back as the sum. A knob refuses units of unequal size.

============ ======================== =========== ======= ===== ====== =====
Knob         Sets                     Range       01e055f c 289 t 209  l 177
============ ======================== =========== ======= ===== ====== =====
m1_fingers   xm1 ng, w                90 to 150   120     139   142    135
m1_replica_w xmpl1 w (M1's current)   9 to 15     11.698  9.166 10.338 9.693
r1_l         xr1 l, xrb1 l            0.4 to 1.0  0.68    0.712 0.814  0.703
m2_fingers   xm2 ng, w                60 to 110   79      107   100    98
x_replica_l  xrx l (X's level)        16 to 28    21.46   19.93 22.14  20.97
m12_fingers  xm12 ng, w               40 to 80    60      68    69     65
m12_mirror_w xmnl12 w (M12's current) 3.5 to 6.5  4.862   3.735 4.301  4.093
r12_l        xr12 l, xrb12 l          1.6 to 3.5  2.46    2.281 2.302  2.333
m3_fingers   xm3 ng, w                20 to 45    30      30    21     27
rf_l         xrf l                    3.5 to 7    5.12    4.490 4.895  4.558
m4_fingers   xm4 ng, w                60 to 100   80      88    79     83
m4_leg_w     xmpl4 w, xmpl4b w        16 to 25    20.2    19.00 18.44  20.82
m5_fingers   xm5 ng, w                30 to 60    40      46    38     50
m6_fingers   xm6 ng, w                28 to 56    42      52    45     50
m6_l         xm6 l                    0.2 to 0.45 0.2     0.217 0.359  0.234
m10_mirror_w xmpl10 w (M10's current) 3.5 to 8    5.326   3.563 5.278  3.267
z_sense_l    xrzb l (Z's level)       250 to 320  280.8   286.0 291.7  284.1
============ ======================== =========== ======= ===== ====== =====

Corner-aware against typical-only
---------------------------------

Both studies ran 300 trials with seed 5 on the knobs above, from cells/lna.spice of commit 01e055f, with the optimiser of commit 335e3fb (the commands of ``make sizing``). The figures below are from ``optimise report`` on commit e12afc9, which runs a study's chosen point at every locked corner. The corner-aware study judged each trial at the five locked corners (1500 ngspice runs), the typical-only one at tt alone (300 runs). Each chosen point was then run at every corner by ``optimise report``.

No trial of the corner-aware study met every row, because NF at 85 C missed in all of them. Its first trial to hold every row but NF was trial 289, after 1450 ngspice runs, and it is the study's chosen point. The schematic it started from missed the saturation margin by 29 mV (M1 at ss_hot_low) and NF at ss_hot_low and ff_hot_high. The typical-only study's first feasible trial was trial 181, after 182 ngspice runs at tt, and its chosen point is trial 209, the feasible trial with the least NF at tt.

=========== ====== ============ ===== ======== ========== =========== ============ ===========
Row         Limit  Study        Trial tt       ss_hot_low ss_cold_low ff_cold_high ff_hot_high
=========== ====== ============ ===== ======== ========== =========== ============ ===========
s21_b1 (dB) >= 12  corner-aware 289   13.79    13.51      15.46       13.53        13.26
\           \      typical-only 209   15.03    14.03      16.14       14.91        14.48
s21_b2 (dB) >= 12  corner-aware 289   13.91    13.42      15.37       13.59        13.32
\           \      typical-only 209   15.04    14.05      16.09       15.02        14.42
s11_b1 (dB) <= -10 corner-aware 289   -12.97   -10.54     -12.43      -14.98       -13.95
\           \      typical-only 209   -14.04   -10.09     -12.01      -16.96       -15.22
s11_b2 (dB) <= -10 corner-aware 289   -12.46   -10.71     -12.19      -13.30       -12.83
\           \      typical-only 209   -13.07   -10.27     -12.13      -14.34       -13.41
nf_b1 (dB)  <= 7   corner-aware 289   **7.08** **7.72**   6.04        6.26         **7.66**
\           \      typical-only 209   6.73     **7.45**   5.81        5.91         **7.28**
nf_b2 (dB)  <= 7   corner-aware 289   6.87     **7.55**   5.87        6.07         **7.50**
\           \      typical-only 209   6.51     **7.23**   5.61        5.71         **7.11**
i_on (mA)   <= 8   corner-aware 289   6.51     6.25       6.07        6.90         7.25
\           \      typical-only 209   6.56     6.30       6.14        6.96         7.30
mu_min      >= 1   corner-aware 289   1.131    1.174      1.161       1.096        1.127
\           \      typical-only 209   1.131    1.174      1.161       1.096        1.127
margin (mV) >= 50  corner-aware 289   61.0     50.3       57.6        61.6         57.2
\           \      typical-only 209   55.9     **-13.0**  **-5.7**    58.1         52.4
=========== ====== ============ ===== ======== ========== =========== ============ ===========

The typical-only point holds every row at tt with 0.35 and 0.36 dB less NF than the corner-aware one, and at the two ss corners it puts M2 into its linear region, 13.0 mV below saturation at ss_hot_low and 5.7 mV at ss_cold_low. The corner-aware point keeps the margin at every corner and pays for it in NF at every corner, 0.23 to 0.39 dB. Neither point meets NF at 85 C, and the corner-aware point misses NF in band 1 at tt as well. Both keep the peaks inside the bands at tt. The chosen points' knobs are in section Knobs. How the extra noise of the corner-aware point divides among its parts was not run.

Attempts at NF
--------------

NF at 85 C misses 7 dB in every trial of every study. Four studies were run at it, each from the schematic of its time and judged at the five corners, with seed 5 and the optimiser of commit 335e3fb (``make sizing`` and ``make sizing-attempts``; the fourth with sizing/corners_local.toml). The worst NF is the greater of ss_hot_low and ff_hot_high in both bands.

================= ====== ===== =================================== ==========================================
Study             Trials Knobs Best trial holding every row but NF Worst NF b1 / b2 (dB)
================= ====== ===== =================================== ==========================================
lna-corners       300    17    289, the only one                   7.72 / 7.55
lna-corners-wide  500    23    none                                least violation, trial 492: 7.48 / 7.38
lna-corners-front 300    23    none                                front from 7.33 at -30 mV to 7.45 at 21 mV
lna-corners-local 200    17    177                                 7.52 / 7.38
================= ====== ===== =================================== ==========================================

The second attempt widened the ranges that the first study's best trials ended against (M3's fingers from 12, R1 from 0.3 um, xrx to 34 um, Rf from 2.5 um) and added the lengths of M1 and M12, the header, M10's fingers, M7 and M8's leg (sizing/lna_knobs_wide.toml). In 23 dimensions the sampler found no trial that held every other row. Its least violation, trial 492, held the margin only to 30.4 mV and drew 8.16 mA. The third attempt kept NF and the least saturation margin as two objectives, with every other row a constraint, on the same knobs. Its front runs from 7.33 dB at -30 mV of margin to the starting schematic's 7.45 dB at 21 mV, so it reached no point with the 50 mV margin. The fourth searched within 10 % of the first study's chosen point (sizing/lna_knobs_local.toml), which it started from, and lowered the worst NF by 0.20 and 0.17 dB with every other row held.

TPE over 17 and more knobs gained little from its budget here: the first study reached a point that held every other row only in its 290th trial of 300, and the two studies over 23 knobs none. A local search from a feasible point did better. With every other row held, the sizes reached leave NF 0.52 and 0.38 dB above the row at ss_hot_low. The largest parts of the noise at that corner are M6, M2, M4 and M12 with R12 (doc/noise_model.rst). Closing the gap needs a change of the circuit, for example degeneration of M6 in the headroom that Z's level leaves it, which the design review of the second schematic named (CRC7), rather than more sizing. nf_b1 and nf_b2 stay listed in signoff/pending with these figures.

Chosen point
------------

cells/lna.spice holds the fourth attempt's trial 177 (commit c45b035), written by ``optimise write``. ``signoff run signoff/lna.toml`` on that commit, on the schematic at the five corners and over 20 mismatch samples at tt, gives the figures below (the run's spec check took 296 s). i_on is at 1.2 V. t_en and the kick figures are the greater of the two bands.

============== ======= ====== ========== =========== ============ ===========
Row            Limit   tt     ss_hot_low ss_cold_low ff_cold_high ff_hot_high
============== ======= ====== ========== =========== ============ ===========
s21_b1 (dB)    >= 12   14.23  13.92      15.93       13.98        13.60
s21_b2 (dB)    >= 12   14.26  13.72      15.73       14.00        13.61
s11_b1 (dB)    <= -10  -13.41 -10.84     -12.81      -15.42       -14.47
s11_b2 (dB)    <= -10  -12.83 -11.03     -12.53      -13.61       -13.23
nf_b1 (dB)     <= 7    6.89   **7.52**   5.86        6.09         **7.48**
nf_b2 (dB)     <= 7    6.71   **7.38**   5.72        5.92         **7.35**
i_on (mA)      <= 8    6.63   6.36       6.18        7.03         7.37
i_off (uA)     <= 1    0.010  0.021      0.0004      0.009        0.391
t_en (ns)      <= 200  133.0  133.5      127.5       134.3        148.2
mu_min         >= 1    1.131  1.174      1.161       1.096        1.127
ring_db (dB)   <= -20  -98.3  -93.0      -103.1      -122.7       -95.3
ring_z_db (dB) <= -20  -79.6  -92.0      -73.8       -61.4        -88.2
============== ======= ====== ========== =========== ============ ===========

Over the 20 samples, S21 is at least 13.74 and 13.81 dB, S11 at most -11.56 and -11.42 dB, and NF at most 6.98 and 6.83 dB, so every mismatch row is met, NF in band 1 by 0.02 dB. Every row but NF at ss_hot_low and ff_hot_high is met. The optimiser's own figures for the same point (``optimise report``) agree with signoff's to the printed precision. The least saturation margin is 50.4 mV (M1 at ss_hot_low, BAND high), the servo's loop margin with FAST low at least 51.6 degrees (``make loop-margin``), and the peaks of S21 at tt lie at 1.823 and 2.462 GHz (``make lna-tune``), all on commit c45b035. The p1db stretch rows give -26.9 dBm in band 1 and -28.2 dBm in band 2 at ss_cold_low, their worst corner.

Against the schematic before sizing (commit 01e055f, doc/lna.rst section Figures of that commit), the worst NF rose by 0.08 and 0.10 dB at ss_hot_low, S11 at ss_hot_low by 1.1 and 0.8 dB towards its row, and S21 fell by 0.35 and 0.40 dB at its worst corner. In exchange every signal-path device keeps 50 mV above saturation, where M1 kept 21 mV and M2 34 mV at ss_hot_low.

Repeating a study
-----------------

A study starts from the schematic in cells/lna.spice when it runs. The first three studies of this page repeat exactly with the settings, knobs, schematic and optimiser of commit 335e3fb, run as ``make sizing`` and ``make sizing-attempts`` run them. The fourth repeats with sizing/corners_local.toml and sizing/lna_knobs_local.toml of commit c45b035 on cells/lna.spice of commit e12afc9. On later commits the studies start from the written point. Where that point lies outside a knob's range, as m10_mirror_w at 3.265 um does for lna_knobs.toml's 3.5 to 8 um, the first trial still takes it and Optuna warns of it.
