Noise model
===========

The noise model in ``slatik.sizing.noise`` gives the input-referred noise, the noise figure, the input impedance and the gain of the LNA's signal path at one frequency. It is written in pure Python and is the starting point of the sizing. It is a small-signal network of the signal path at the operating point, built from each device's gm, gmb, gds, drain noise and capacitances, and solved at the analysis frequency, so the admittances at X, Y and Z are complex. Devices and resistors are at the circuit temperature (300.15 K by default), and the noise figure is referred to the standard source temperature T0 = 290 K::

    F = 1 + vn^2 / (4 k T0 Rs)

Here vn^2 is the sum of every source's noise, each referred in series with the 50 ohm source, and the source's own noise is not part of it.

Eq. (6) of the study
--------------------

Section III.2 of "Study on Noise Performance Enhancement of Tunable Low Noise Amplifier Using CMOS Active Inductor" refers the noise of M2, M3 and Rf to an ideally driven input. ``eq6_noise`` implements it in the dimensionally consistent form::

    vn^2 = 4kT [ gamma2/gm2 + gamma3 gm3 / gm2^2 / (1 + gm3 Rf)^2 + Rf (gm3 / (1 + gm3 Rf))^2 / gm2^2 ]

As printed, the second term has gm3/gm2 in place of gm3/gm2^2 and so is not a resistance. ``eq6_printed`` keeps the printed form for comparison. The consistent form follows from eq. (3) divided by the gain of eq. (4), ``|Av| = gm2 Rout``, in which Rout cancels. Eq. (3) is taken with M3's noise current reduced by (1 + gm3 Rf)^2, because its M3 term as printed, 4kT gamma3 gm3 (1 / (Rf + 1/gm3))^2 Rout^2, is not a voltage density either. ``eq3_output_noise`` and ``eq4_gain`` hold the two.

Full model
----------

``Lna`` holds the signal path as cells/lna.spice draws it. Its main nodes are X (M2's source, behind the input DC block), Y (M2's drain), Z (the drain of the M4 and M10 cascodes) and O (the follower's source, ahead of the output DC block). A part that is not given is absent. M1 left out is an ideal current sink, a coupling capacitor left out connects its gate directly, a bias line left out holds its gate at AC ground, and M6 left out holds Z, whose current is then the output. Without M4 the output is Y. With the whole signal path the output is the voltage across the 50 ohm load.

.. list-table::
   :header-rows: 1
   :widths: 14 12 40

   * - Part
     - Nodes
     - In the network
   * - source, cin
     - X
     - Rs through the input DC block; its noise is the reference and is not summed
   * - M1, R1
     - X, s1
     - common source into X, R1 from its source to VSS; gate on the bias line G1
   * - M2
     - X, Y
     - common gate; gate on the bias line G2
   * - M12, R12
     - Y, s12
     - pmos source into Y, R12 from its source to VDD; gate on G12
   * - M3, Rf
     - Y, s3, G3
     - follower from VDD with Rf from its source to Y; gate coupled from Z by c3 with the bias resistor r3
   * - M4, M5
     - Y, D4, Z
     - M4's gate coupled from Y by c4 with r4; its cascode M5 delivers into Z, gate on the line of VCAS
   * - M10, M11
     - X, D10, Z
     - M10's gate coupled from X by c10 with r10; M11 delivers into Z from the same VCAS line
   * - M6, header
     - Z, s6
     - pmos load of Z over the header xms11; gate on VG6, which holds its decoupling capacitor alone
   * - sense
     - Z
     - the servo's sense resistor, taken to an AC ground at ZS
   * - M7, c7, r7
     - Z, G7, O
     - follower from VDD; gate coupled from Z by c7 with the bias resistor r7, whose far end (ZR) is an AC ground
   * - M8, cout
     - O
     - the follower's sink, gate on G8; the output DC block into the 50 ohm load, which is noiseless

A device enters as a ``Device`` with gm, gmb and gds in S, gamma, and its capacitances at the operating point. Its channel is a current gm (vg - vs) + gmb (vb - vs) + gds (vd - vs), and its terminal charges give the currents j w (cxx vx - sum of cxy vy), where cxx is a terminal's own capacitance and cxy the charge at x per volt at y, negated, as the simulator reports them. The matrix is not symmetric (a saturated device's gate sees more of its source than its source sees of its gate), so it is kept whole. The bulk of every device is an AC ground. The drain noise is 4 k T gamma gm. A resistor makes 4 k T / R across it. A bias line (``Line``) is its resistor to an AC ground and its capacitor, and the noise of the resistor is summed.

Each source is referred by one solve of the transposed network for the output, which gives the output's response to a current at every node, then ``terms`` divides each source's response by the signal's. ``admittance_x``, ``load_admittance`` and ``admittance_z`` give the admittance at X, Y and Z with M2 or the other main nodes held, ``input_impedance`` the impedance into X, ``s11_db`` the reflection at the pin with the DC block, and ``s21_db`` twice the load voltage over the source's EMF. At frequency 0 with no capacitances the network is the real model of the band centre, and every hand calculation below reduces to it.

In the simple case (no gmb2, gds2 or M1 output conductance, real admittances) the referral of each current is:

.. list-table::
   :header-rows: 1
   :widths: 16 40

   * - Node
     - Input noise per A^2/Hz of noise current
   * - X
     - ``|Zs|^2``, Rs^2 without the DC block
   * - M2's channel
     - 1 / gm2^2
   * - Y
     - (1 + gm2 Rs)^2 / gm2^2
   * - Z
     - 1 over the square of the signal's current into Z per volt of source
   * - O
     - 1 over the square of gm7 vz, with vz per volt of source

Eq. (6) weighs the noise at Y by 1/gm2^2, because it assumes an ideally driven input. With a 50 ohm source at match, gm2 Rs = 1, so every noise current at Y counts four times as much as in eq. (6). With gds2 and gmb2 the weights become Rs GS / G for M2 and Rs (GS + G) / G for Y, where G = gm2 + gmb2 + gds2 and GS = 1/Rs plus M1's output conductance.

The current into Z is gm4 vy + gm10 vx, each through its coupling and cascode, so the noise of M2 partly cancels: the signal drives X and Y in phase, while M2's own noise drives them in opposite phase. A source at X is not cancelled, because it reaches Z exactly as the signal does. Z's own impedance and the gyrator loop through M3's gate scale the signal and every source at X, Y and Z alike, so they set the referral only of the follower's sources at G7 and O.

The cases in ``tests/test_noise_band.py`` are hand calculations of one part each at w = 1e9 or 1.25e10 rad/s:

=============================================== ========================================================
Case                                            Figure
=============================================== ========================================================
M1 with R1 and 10 pF at its source, w R1 C = 1  M1 9.242 ohm (5.669 without the capacitance), R1 5.591 (6.859)
DC block of 1/(w Cin) = Rs                      a current at X refers by 2 Rs^2
M2's gate line of 3 cgs                         Zin = 1 / (0.75 (gm2 + j w cgs))
M1's gate line, 2 kohm and w C = 0.5 mS         line noise 250 ohm
M3 through Rf with Rf ys = 1 + j                load 0.003 + 0.001j S, M3 7.2 ohm (9.0), Rf 20 ohm (12.5)
Y's admittance 1/400 + j/400 S                  M4 12.5 ohm (6.25 with Y real), the load's 25 ohm unchanged
M4's gate coupled, with its bias resistor       M4 19.66 ohm, and r4 by the two node equations
cascode with Yd = 0.001 + 0.002j S, g = 12 mS   its own noise 0.0289 and the lower device's 0.832 of it
M6 over a header of 100 mS                      M6 4.895 ohm, header 0.827 ohm, sense 0.031 ohm
follower at Z of 500 ohm                        M7 0.125 ohm, M8 0.0625 ohm
loop through M3's gate, and r3                  M7 by (1/(gm7 vz))^2, r3 by the three node equations
load at 85 C                                    F = 1 + 4 (50/500)(358.15/290) = 1.4940
=============================================== ========================================================

Operating point from ngspice
----------------------------

``slatik.sizing.point`` runs the noise bench's own circuit (benches/lna_noise.sp without its control block) at a locked corner and BAND setting, with the corner's libraries, temperature and VDD read from signoff/lna.limits.toml. Its control block prints every value the model takes and runs .noise over the band's three frequencies with the noise of each part, written as an ascii raw file. Each device's drain noise is the model's sid plus 4 k T rg gm^2 of its gate resistance and sfl / f of flicker noise, which is what ngspice gives for the device alone with its terminals held. Each resistor's value is its r_dc, which includes both heads and is its small-signal resistance as well. R1, R12 and Rf are held as rppd units in parallel, so each is read as its units joined, and the noise of every unit counts as the resistor's. Every part is read by its path below lna (xcore.xm2 for M2), which is looked up in the schematic before ngspice runs, and a part that is not found there, or whose noise the record does not hold, fails the run. ``make noise-table`` runs tt and ss_hot_low at both settings and prints the figures and the table below.

The reader fails when a value is printed other than once or is not a finite number, a device does not conduct, the raw file lacks its counts, variable list or Values section or holds a value that is not a number, the record lacks the source resistor's noise, or ngspice reports an error.

Comparison with the noise bench
-------------------------------

The figures were printed by ``make noise-table`` on cells/lna.spice of commit 01e055f. NF is the greatest over the band, as the noise bench takes it, and the bench's own figures (``signoff sim signoff/lna.toml noise --schematic --samples 0 --corner tt``, and the same at ss_hot_low) are the same to 0.001 dB. The model with real admittances and Z held has every capacitance at zero and Z at AC ground, so that M5, M6, M11, the header and the follower drop out. ``tests/test_noise_point.py`` holds the model within 0.5 dB of the noise bench (run through ``signoff sim``) at each of the four points, each part above 0.05 of F - 1 within 15 % of ngspice's, and the model's S21 and S11 within 0.5 and 1 dB of the sp bench.

============= ============= ===== ============ ===================== ============ ========= =========
Point         NF bench (dB) Model Real, Z held No device capacitance No Z sources Model S21 Model S11
============= ============= ===== ============ ===================== ============ ========= =========
tt b1         6.773         6.784 4.905        5.299                 5.927        14.67     -15.12
tt b2         6.590         6.622 4.998        5.239                 5.993        14.66     -13.84
ss_hot_low b1 7.445         7.433 5.397        5.810                 6.469        14.25     -12.69
ss_hot_low b2 7.285         7.296 5.496        5.753                 6.563        14.04     -12.39
============= ============= ===== ============ ===================== ============ ========= =========

The sp bench (``signoff sim signoff/lna.toml sp --schematic --samples 0`` at the same corners and commit) gives S21 of 14.69, 14.70, 14.14 and 13.96 dB and S11 of -14.43, -13.43, -11.98 and -11.86 dB at the same points. The model reads between 0.011 dB below and 0.032 dB above the bench, where the real model reads 1.6 to 2.0 dB below it. At tt b1, setting the devices' capacitances to zero lowers the model by 1.49 dB, and leaving the sources at Z, G7 and O out of the sum lowers it by 0.86 dB. The two overlap, because the capacitance at Y raises the referral of every source at Z.

The table gives F - 1 by part at band centre (1.84 and 2.44 GHz), from ngspice .noise (sim) and from the model. It is the first part of study:noise_contributions.

======= ========= =========== ========= =========== ================= =================== ================= ===================
Part    tt b1 sim tt b1 model tt b2 sim tt b2 model ss_hot_low b1 sim ss_hot_low b1 model ss_hot_low b2 sim ss_hot_low b2 model
======= ========= =========== ========= =========== ================= =================== ================= ===================
M2      0.543     0.552       0.661     0.673       0.681             0.690               0.825             0.836
M1      0.320     0.335       0.316     0.331       0.353             0.368               0.350             0.364
R1      0.312     0.311       0.306     0.305       0.326             0.325               0.321             0.320
M12     0.423     0.470       0.500     0.558       0.484             0.537               0.583             0.650
R12     0.317     0.315       0.337     0.335       0.353             0.351               0.376             0.373
M3      0.096     0.098       0.101     0.103       0.106             0.109               0.113             0.115
Rf      0.178     0.179       0.193     0.193       0.223             0.224               0.242             0.242
M4      0.369     0.357       0.342     0.333       0.490             0.471               0.471             0.454
M5      0.035     0.036       0.033     0.033       0.050             0.050               0.048             0.048
M10     0.225     0.216       0.091     0.087       0.296             0.282               0.124             0.118
M11     0.016     0.016       0.012     0.012       0.023             0.022               0.018             0.018
M6      0.652     0.628       0.441     0.419       0.821             0.784               0.575             0.540
xms11   0.096     0.091       0.089     0.085       0.141             0.133               0.135             0.128
M7      0.024     0.024       0.023     0.024       0.033             0.033               0.034             0.034
M8      0.029     0.030       0.028     0.029       0.040             0.040               0.041             0.041
R3      0.007     0.008       0.004     0.004       0.009             0.010               0.005             0.005
R4      0.006     0.006       0.007     0.007       0.007             0.007               0.007             0.007
R10     0.002     0.002       0.002     0.002       0.002             0.003               0.002             0.002
R7      0.003     0.003       0.001     0.001       0.004             0.004               0.002             0.002
xrzs    0.006     0.005       0.003     0.003       0.008             0.007               0.004             0.004
xri1    0.002     0.019       0.001     0.011       0.002             0.014               0.001             0.008
xri2    0.001     0.011       0.001     0.008       0.002             0.009               0.002             0.006
xri12   0.001     0.013       0.001     0.009       0.001             0.011               0.001             0.008
xric    0.001     0.002       0.001     0.002       0.002             0.002               0.001             0.002
xri8    0.001     0.007       0.001     0.004       0.001             0.006               0.001             0.004
others  0.050                 0.034                 0.040                                 0.029
F - 1   3.719     3.735       3.533     3.569       4.501             4.491               4.314             4.329
NF (dB) 6.74      6.75        6.56      6.60        7.40              7.40                7.25              7.27
======= ========= =========== ========= =========== ================= =================== ================= ===================

M12 reads 11 to 12 % high in the model, while R12 agrees within 1 %. The sources at Z (M4, M10, M6 and the header) read 3 to 6 % low. The bias lines' resistors read higher in the model than in ngspice (0.02 to 0.05 of F - 1 together), because the model takes each line's far end to an AC ground, where the netlist has the replica's node. The noise of the replicas and mirrors themselves (others, 0.03 to 0.05) is not in the model. The two nearly cancel.

Rf and the noise-cancelling branch
----------------------------------

The second part of study:noise_contributions runs the noise bench with two copies of the schematic beside the schematic as drawn. In the first, Rf (both units of xrf) is shorted, so M3's source is on Y. In the second, the noise-cancelling branch into Z is removed (xc10, xr10, xmf10, xmf10p, M10 and M11), and VB10's replica stays. Each copy writes lna_core anew and keeps lna and lna_bias as drawn. The servo then lowers M6's current by M11's share, which holds Z's DC level. ``make noise-contributions`` writes the three netlists into its run folder and runs each through the noise bench's circuit and the sp bench's circuit at tt and ss_hot_low and at both BAND settings, with the corner's libraries, temperature and VDD as the noise model's decks take them. NF is the greatest over the band, S21 the least and S11 the greatest, as the benches take them. The figures below were printed by ``make noise-contributions`` on cells/lna.spice of commit 01e055f. The schematic as drawn, written out the same way as the copies, gives the noise and sp benches' figures above to 0.001 dB. ``tests/test_noise_contributions.py`` checks the copies, the decks and the rule on Z below.

========== ==== ============= ============= ================== ============== ============== =================== ============== ============== ===================
Corner     Band NF (dB) as is NF (dB) no Rf NF (dB) no M10/M11 S21 (dB) as is S21 (dB) no Rf S21 (dB) no M10/M11 S11 (dB) as is S11 (dB) no Rf S11 (dB) no M10/M11
========== ==== ============= ============= ================== ============== ============== =================== ============== ============== ===================
tt         b1   6.77          8.14          6.99               14.69          5.95           15.15               -14.43         -15.30         -15.82
tt         b2   6.59          7.74          6.77               14.70          5.49           15.26               -13.43         -14.12         -16.24
ss_hot_low b1   7.44          9.01          7.68               14.14          5.14           14.81               -11.98         -16.80         -12.05
ss_hot_low b2   7.29          8.64          7.49               13.96          4.55           14.77               -11.86         -14.99         -13.31
========== ==== ============= ============= ================== ============== ============== =================== ============== ============== ===================

The table below gives F - 1 by part at band centre (1.84 and 2.44 GHz) from the same noise runs. The schematic as drawn gives the figures of the part table above.

====== =========== =========== ================ =========== =========== ================ =================== =================== ======================== =================== =================== ========================
Part   tt b1 as is tt b1 no Rf tt b1 no M10/M11 tt b2 as is tt b2 no Rf tt b2 no M10/M11 ss_hot_low b1 as is ss_hot_low b1 no Rf ss_hot_low b1 no M10/M11 ss_hot_low b2 as is ss_hot_low b2 no Rf ss_hot_low b2 no M10/M11
====== =========== =========== ================ =========== =========== ================ =================== =================== ======================== =================== =================== ========================
M2     0.543       0.390       0.803            0.661       0.568       0.816            0.681               0.470               1.012                    0.825               0.685               1.028
M1     0.320       0.319       0.320            0.316       0.316       0.316            0.353               0.352               0.353                    0.350               0.349               0.350
R1     0.312       0.313       0.312            0.306       0.307       0.306            0.326               0.327               0.326                    0.321               0.322               0.321
M12    0.423       0.375       0.498            0.500       0.475       0.549            0.484               0.426               0.575                    0.583               0.553               0.645
R12    0.317       0.276       0.374            0.337       0.313       0.370            0.353               0.302               0.420                    0.376               0.345               0.415
M3     0.096       0.568       0.113            0.101       0.648       0.111            0.106               0.735               0.127                    0.113               0.844               0.125
Rf     0.178                   0.210            0.193                   0.212            0.223                                   0.265                    0.242                                   0.268
M4     0.369       0.764       0.459            0.342       0.639       0.382            0.490               1.032               0.620                    0.471               0.893               0.533
M5     0.035       0.056       0.042            0.033       0.048       0.036            0.050               0.082               0.060                    0.048               0.072               0.053
M10    0.225       0.453                        0.091       0.172                        0.296               0.605                                        0.124               0.237
M11    0.016       0.027                        0.012       0.019                        0.023               0.040                                        0.018               0.029
M6     0.652       1.239       0.627            0.441       0.757       0.443            0.821               1.585               0.802                    0.575               0.997               0.584
xms11  0.096       0.183       0.073            0.089       0.153       0.082            0.141               0.272               0.109                    0.135               0.234               0.125
M7     0.024       0.170       0.021            0.023       0.188       0.020            0.033               0.248               0.029                    0.034               0.283               0.028
M8     0.029       0.202       0.025            0.028       0.224       0.024            0.040               0.298               0.035                    0.041               0.339               0.034
R3     0.007       0.016       0.009            0.004       0.009       0.004            0.009               0.021               0.011                    0.005               0.011               0.005
R4     0.006       0.007       0.007            0.007       0.007       0.007            0.007               0.007               0.008                    0.007               0.008               0.008
R10    0.002       0.003                        0.002       0.002                        0.002               0.003                                        0.002               0.002
R7     0.003       0.008       0.003            0.001       0.004       0.001            0.004               0.009               0.005                    0.002               0.004               0.002
xrzs   0.006       0.011       0.007            0.003       0.005       0.003            0.008               0.015               0.010                    0.004               0.007               0.004
xri1   0.002       0.002       0.002            0.001       0.001       0.001            0.002               0.002               0.002                    0.001               0.001               0.001
xri2   0.001       0.001       0.002            0.001       0.001       0.001            0.002               0.001               0.002                    0.002               0.001               0.002
xri12  0.001       0.001       0.001            0.001       0.001       0.001            0.001               0.001               0.001                    0.001               0.001               0.001
xric   0.001       0.002       0.001            0.001       0.002       0.001            0.002               0.003               0.001                    0.001               0.002               0.001
xri8   0.001       0.010       0.001            0.001       0.007       0.001            0.001               0.011               0.001                    0.001               0.007               0.001
others 0.050       0.083       0.051            0.034       0.054       0.034            0.040               0.073               0.041                    0.029               0.050               0.028
F - 1  3.719       5.482       3.965            3.533       4.924       3.726            4.501               6.924               4.820                    4.314               6.281               4.567
====== =========== =========== ================ =========== =========== ================ =================== =================== ======================== =================== =================== ========================

Shorting Rf raises NF by 1.2 to 1.6 dB, although Rf's own noise (0.18 to 0.24 of F - 1) leaves the sum. Rf is most of the load at Y, which is about Rf + 1/gm3 (section First point). At tt b1 Rf is 349 ohm and 1/gm3 is 232 ohm, from the operating point that ``make noise-table`` prints. Without Rf, S21 falls by 8.7 to 9.4 dB. M3's share rises by 5.9 to 7.5 times, close to the (1 + gm3 Rf)^2 of eq. (6) at the operating point as drawn (6.3 at tt b1, 7.4 at ss_hot_low b2). The sources at Z (M4, M10, M6 and the header) rise by 1.7 to 2.1 times, and the follower and its sink by 7.0 to 8.4 times, while M2, M12 and R12 fall by 5 to 31 %. Y's DC level rises by 0.09 to 0.11 V, because M3's current no longer drops across Rf, and Z's level does not move.

Removing M10 and M11 raises NF by 0.18 to 0.24 dB. Their own noise (0.10 to 0.32 of F - 1 together) leaves the sum, but M2's share rises by 48 to 49 % at b1 and 23 to 25 % at b2, and those of M12, R12 and M4 by 10 to 27 %. M1 and R1 do not change. The removal also raises S21 by 0.5 to 0.8 dB and lowers S11 by 0.08 to 2.80 dB, so NF is not compared at equal gain or match.

The study takes Z as held when it lies within 10 mV of its level as drawn at the same corner and BAND setting. The table below gives the DC levels from the noise deck's operating point, and M6's drain current.

========== ==== ========== ===== ======= ===== =======
Corner     Band Schematic  Z (V) VG6 (V) Y (V) M6 (mA)
========== ==== ========== ===== ======= ===== =======
tt         b1   as is      0.623 0.501   0.557 1.38
tt         b1   no Rf      0.623 0.501   0.649 1.38
tt         b1   no M10/M11 0.627 0.572   0.557 0.87
tt         b2   as is      0.614 0.356   0.558 2.77
tt         b2   no Rf      0.614 0.356   0.649 2.77
tt         b2   no M10/M11 0.618 0.405   0.558 2.25
ss_hot_low b1   as is      0.633 0.409   0.452 1.26
ss_hot_low b1   no Rf      0.633 0.409   0.567 1.26
ss_hot_low b1   no M10/M11 0.638 0.486   0.452 0.79
ss_hot_low b2   as is      0.605 0.254   0.454 2.52
ss_hot_low b2   no Rf      0.605 0.254   0.567 2.52
ss_hot_low b2   no M10/M11 0.621 0.306   0.454 2.05
========== ==== ========== ===== ======= ===== =======

Without the branch, M6 carries 0.47 to 0.52 mA less, and Z rises by 3.2 to 4.7 mV at three points. At ss_hot_low b2 it rises by 16.3 mV, so ``make noise-contributions`` names that point and exits 1. There the servo already leaves Z 28 mV below its level at b1 as drawn, with VG6 at 0.25 V, and the smaller current lets Z come back part of the way. The NF rise at that point, 0.20 dB, is in line with the other three, but the share of it due to Z's shift was not separated.

Input resistance
----------------

The input resistance looking into M2's source, with real admittances, is::

    Rin = (rds2 + ZY) / (1 + (gm2 + gmb2) rds2)

``input_resistance`` evaluates it with gds2 = 1/rds2, so that gds2 = 0 gives 1/(gm2 + gmb2). ``s11_db`` gives the reflection against 50 ohm for a real Rin. A large ZY raises Rin above 50 ohm: a device with rds2 = 333 ohm and gm2 + gmb2 = 22 mS reads 88 ohm (-11.2 dB) at ZY = 400 ohm and 100 ohm (-9.5 dB) at ZY = 500 ohm. The expression holds at 100 MHz against .sp of a common-gate stage (``tests/test_noise_model.py``). At the band the capacitances at X and Y move the input impedance, so ``Lna.input_impedance`` takes its place there.

First point
-----------

``first_point`` takes M2 (about 20 mS), ZY (about 400 ohm) and Rf, and returns the gm3 that sets gm3' = gm3 / (1 + gm3 Rf) = 1/ZY, which is gm3 = 1 / (ZY - Rf). It also returns the noise figure of the model at frequency 0 and of eq. (6), Rin and S11. M3 is taken without body effect or output conductance, as in eq. (6), and ZY must exceed Rf. The model at the band, from an operating point, replaces it once a schematic exists.

Reduced circuits at DC
----------------------

``tests/test_noise_model.py`` compares the model at frequency 0, with no capacitances, against ngspice .noise of two reduced circuits at 1.84 GHz, tt and 27 C, and requires the noise figures to agree within 0.3 dB. At that frequency the circuits' reactances are small against their resistances. The decks are in tests/cases/noise. Both have a 50 ohm source held at 290 K with dtemp, a 100 pF DC block, an ideal 2 mA sink as M1 (as in the study's Fig. 7) and an sg13_lv_nmos M2 (w = 160u, l = 0.13u, ng = 80) with its gate at 0.75 V.

.. list-table::
   :header-rows: 1
   :widths: 18 40

   * - Circuit
     - Load at Y
   * - common_gate.sp
     - noiseless 300 ohm resistor (noisy=0) to 1.2 V
   * - common_gate_follower.sp
     - M3 (w = 40u, l = 0.13u, ng = 20) as a follower from 1.2 V with its gate at 1.2 V, 250 ohm Rf from its source to Y, and an ideal 1.5 mA source into Y for the rest of M2's current

The model is given gm, gmb and gds of each device from the circuit's .op. Gamma is taken from .noise of the device alone with its terminals held at the circuit's operating point, as sid / (4 k T gm), so the noise of the model's device contains whatever the simulator's device holds at 1.84 GHz (flicker noise and gate resistance as well as channel noise). The figures below were printed by ``test_common_gate_against_ngspice`` and ``test_common_gate_follower_against_ngspice`` with ngspice 45.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 12 12 12

   * - Circuit
     - Device
     - gm (mS)
     - gmb (mS)
     - gds (mS)
     - gamma
   * - common_gate
     - M2
     - 23.750
     - 2.632
     - 1.711
     - 0.820
   * - common_gate_follower
     - M2
     - 23.919
     - 2.734
     - 2.017
     - 0.803
   * - common_gate_follower
     - M3
     - 5.681
     - 0.504
     - 0.400
     - 0.890

.. list-table::
   :header-rows: 1
   :widths: 18 24 12 12 12

   * - Circuit
     - Model terms of F - 1
     - NF, ngspice
     - NF, model
     - Model less ngspice
   * - common_gate
     - M2 0.5107
     - 1.807 dB
     - 1.792 dB
     - -0.015 dB
   * - common_gate_follower
     - M2 0.4834, M3 0.1077, Rf 0.2309
     - 2.620 dB
     - 2.605 dB
     - -0.014 dB

The passive case of the design review (DR3) is held as a hand calculation in the same test file. Its figures, F = 1.40 in the full model against 1.10 from eq. (6), follow from a noiseless M2 with gm2 = 20 mS = 1/Rs and a 500 ohm load at 290 K: 1 + 4 x 50/500 and 1 + 50/500. With the load noiseless instead, only M2 is left, and both forms give 1 + gamma2 / (gm2 Rs).
