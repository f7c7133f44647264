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
   * - M7, M8, cout
     - Z, O
     - follower and its sink; gate of M8 on G8; the output DC block into the 50 ohm load, which is noiseless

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

The current into Z is gm4 vy + gm10 vx, each through its coupling and cascode, so the noise of M2 and of the sources at X partly cancels: the signal drives X and Y in phase, while M2's own noise drives them in opposite phase. Z's own impedance and the gyrator loop through M3's gate scale the signal and every source at X, Y and Z alike, so they set the referral only of the follower's sources at O.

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

``slatik.sizing.point`` runs the noise bench's own circuit (benches/lna_noise.sp without its control block) at a locked corner and BAND setting, with the corner's libraries, temperature and VDD read from signoff/lna.limits.toml. Its control block prints every value the model takes and runs .noise over the band's three frequencies with the noise of each part, written as an ascii raw file. Each device's drain noise is the model's sid plus 4 k T rg gm^2 of its gate resistance and sfl / f of flicker noise, which is what ngspice gives for the device alone with its terminals held. Each resistor's value is its r_dc, which includes both heads and is its small-signal resistance as well. ``make noise-table`` runs tt and ss_hot_low at both settings and prints the figures and the table below.

The reader fails when a value is printed other than once or is not a finite number, a device does not conduct, the raw file lacks its counts, variable list or Values section or holds a value that is not a number, the record lacks the source resistor's noise, or ngspice reports an error.

Comparison with the noise bench
-------------------------------

The figures were printed by ``make noise-table`` on cells/lna.spice of commit dad38af. NF is the greatest over the band, as the noise bench takes it, and the bench's own figures are the same to 0.001 dB. The model with real admittances and Z held is the model as it stood before this release. ``tests/test_noise_point.py`` holds the model within 0.5 dB of the noise bench (run through ``signoff sim``) at each of the four points, each part above 0.05 of F - 1 within 15 % of ngspice's, and the model's S21 and S11 within 0.5 and 1 dB of the sp bench.

============= ============= ===== ============ ===================== ============ ========= =========
Point         NF bench (dB) Model Real, Z held No device capacitance No Z sources Model S21 Model S11
============= ============= ===== ============ ===================== ============ ========= =========
tt b1         6.651         6.719 4.942        5.374                 5.866        14.64     -13.47
tt b2         6.794         6.854 4.991        5.294                 6.003        13.96     -11.31
ss_hot_low b1 7.322         7.369 5.431        5.893                 6.387        13.31     -11.53
ss_hot_low b2 7.688         7.721 5.454        5.828                 6.587        11.66     -9.56
============= ============= ===== ============ ===================== ============ ========= =========

The sp bench gives S21 of 14.61, 13.84, 13.22 and 11.43 dB and S11 of -13.12, -11.06, -11.24 and -9.42 dB at the same points. The model reads 0.03 to 0.07 dB above the bench, where the real model read 1.7 to 2.2 dB below it. At tt b1, setting the devices' capacitances to zero lowers the model by 1.35 dB, and leaving the sources at Z and O out of the sum lowers it by 0.85 dB. The two overlap, because the capacitance at Y raises the referral of every source at Z.

The table gives F - 1 by part at band centre (1.84 and 2.44 GHz), from ngspice .noise (sim) and from the model. It is the first part of study:noise_contributions.

======= ========= =========== ========= =========== ================= =================== ================= ===================
Part    tt b1 sim tt b1 model tt b2 sim tt b2 model ss_hot_low b1 sim ss_hot_low b1 model ss_hot_low b2 sim ss_hot_low b2 model
======= ========= =========== ========= =========== ================= =================== ================= ===================
M2      0.565     0.574       0.627     0.637       0.703             0.712               0.743             0.753
M1      0.320     0.335       0.316     0.332       0.353             0.367               0.350             0.364
R1      0.313     0.312       0.307     0.306       0.327             0.326               0.322             0.321
M12     0.429     0.476       0.489     0.544       0.492             0.545               0.561             0.623
R12     0.320     0.318       0.328     0.326       0.357             0.355               0.359             0.357
M3      0.089     0.091       0.095     0.098       0.099             0.101               0.108             0.111
Rf      0.202     0.202       0.206     0.206       0.250             0.250               0.246             0.246
M4      0.318     0.318       0.364     0.363       0.420             0.417               0.522             0.516
M5      0.023     0.023       0.030     0.030       0.032             0.032               0.047             0.047
M10     0.161     0.159       0.117     0.116       0.209             0.206               0.208             0.204
M11     0.015     0.015       0.017     0.017       0.021             0.021               0.030             0.030
M6      0.620     0.620       0.613     0.606       0.791             0.781               0.938             0.917
xms11   0.109     0.107       0.129     0.125       0.160             0.156               0.205             0.199
M7      0.025     0.025       0.031     0.030       0.042             0.042               0.065             0.064
M8      0.024     0.025       0.030     0.030       0.041             0.041               0.065             0.063
R3      0.006     0.006       0.005     0.005       0.007             0.008               0.007             0.008
R4      0.006     0.006       0.006     0.007       0.006             0.007               0.007             0.007
R10     0.002     0.002       0.002     0.002       0.002             0.002               0.002             0.002
xrzs    0.004     0.004       0.003     0.003       0.005             0.005               0.006             0.005
xri1    0.001     0.019       0.001     0.011       0.001             0.014               0.000             0.008
xri2    0.001     0.011       0.001     0.007       0.002             0.010               0.001             0.006
xri12   0.001     0.013       0.001     0.009       0.001             0.011               0.001             0.007
xric    0.000     0.002       0.000     0.002       0.000             0.001               0.001             0.001
xri8    0.001     0.006       0.001     0.004       0.002             0.007               0.002             0.006
others  0.038                 0.026                 0.030                                 0.022
F - 1   3.596     3.670       3.747     3.814       4.356             4.417               4.819             4.865
NF (dB) 6.62      6.69        6.76      6.83        7.29              7.34                7.65              7.68
======= ========= =========== ========= =========== ================= =================== ================= ===================

M12 reads 10 to 11 % high in the model, and its resistor and gate line hold the rest of its branch to within 1 %. The bias lines' resistors read higher in the model than in ngspice (0.03 to 0.05 of F - 1 together), because the model takes each line's far end to an AC ground, where the netlist has the replica's node. The noise of the replicas and mirrors themselves (others, 0.02 to 0.04) is not in the model. The two nearly cancel.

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
