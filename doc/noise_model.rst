Noise model
===========

The noise model in ``slatik.sizing.noise`` gives the input-referred noise, the noise figure and the input resistance of the LNA's common-gate input stage with its active-inductor load. It is written in pure Python and is the starting point of the sizing. Every impedance in it is real, so it describes the stage at band centre and leaves the reactive parts to the simulator. Devices and resistors are at the circuit temperature (300.15 K by default), and the noise figure is referred to the standard source temperature T0 = 290 K::

    F = 1 + vn^2 / (4 k T0 Rs)

Here vn^2 is the sum of every source's noise, each referred in series with the 50 ohm source, and the source's own noise is not part of it. A device enters as a ``Device`` with gm, gmb and gds in S and gamma, where the drain noise is sid = 4 k T gamma gm. A device that is not given is absent, and M1 left out is an ideal current sink.

Eq. (6) of the study
--------------------

Section III.2 of "Study on Noise Performance Enhancement of Tunable Low Noise Amplifier Using CMOS Active Inductor" refers the noise of M2, M3 and Rf to an ideally driven input. ``eq6_noise`` implements it in the dimensionally consistent form::

    vn^2 = 4kT [ gamma2/gm2 + gamma3 gm3 / gm2^2 / (1 + gm3 Rf)^2 + Rf (gm3 / (1 + gm3 Rf))^2 / gm2^2 ]

As printed, the second term has gm3/gm2 in place of gm3/gm2^2 and so is not a resistance. ``eq6_printed`` keeps the printed form for comparison. The consistent form follows from eq. (3) divided by the gain of eq. (4), ``|Av| = gm2 Rout``, in which Rout cancels. Eq. (3) is taken with M3's noise current reduced by (1 + gm3 Rf)^2, because its M3 term as printed, 4kT gamma3 gm3 (1 / (Rf + 1/gm3))^2 Rout^2, is not a voltage density either. ``eq3_output_noise`` and ``eq4_gain`` hold the two.

Full model
----------

``Lna`` holds the stage as the LNA architecture draws it. The noise currents are found at the three nodes: X (M2's source, the input), Y (M2's drain) and Z (the drain of M4). Each is referred to the source through the exact solution of the two nodes X and Y with M2's gm, gmb and gds, the source resistance, M1's output conductance at X and the conductance at Y.

.. list-table::
   :header-rows: 1
   :widths: 16 8 40

   * - Source
     - Node
     - Noise current (A^2/Hz)
   * - M2
     - X to Y
     - 4kT gamma2 gm2
   * - M1 with R1
     - X
     - 4kT gamma1 gm1 / (1 + g1 R1)^2 and 4kT R1 g1^2 / (1 + g1 R1)^2
   * - M3 through Rf
     - Y
     - 4kT gamma3 gm3 / (1 + g3 Rf)^2 and, for Rf, 4kT Rf g3^2 / (1 + g3 Rf)^2
   * - M12 with R12
     - Y
     - 4kT gamma12 gm12 / (1 + g12 R12)^2 and 4kT R12 g12^2 / (1 + g12 R12)^2
   * - resistive load
     - Y
     - 4kT / Rload, or none for a noiseless load
   * - M4
     - Z
     - 4kT gamma4 gm4
   * - M10
     - Z
     - 4kT gamma10 gm10

Here g = gm + gmb + gds of the device, the conductance that its source resistor sees with gate and drain held. The conductance at Y is the sum of the load's, g3 / (1 + g3 Rf) from the follower and gds12 / (1 + g12 R12) from M12. With the follower alone, ZY is Rf + 1/g3, close to 1/gm3' = Rf + 1/gm3.

In the simple case (no gmb2, gds2 or M1 output conductance) the referral of each current is:

.. list-table::
   :header-rows: 1
   :widths: 16 40

   * - Node
     - Input noise per A^2/Hz of noise current
   * - X
     - Rs^2
   * - M2's channel
     - 1 / gm2^2
   * - Y
     - (1 + gm2 Rs)^2 / gm2^2

Eq. (6) weighs the noise at Y by 1/gm2^2, because it assumes an ideally driven input. With a 50 ohm source at match, gm2 Rs = 1, so every noise current at Y counts four times as much as in eq. (6). With gds2 and gmb2 the weights become Rs GS / G for M2 and Rs (GS + G) / G for Y, where G = gm2 + gmb2 + gds2 and GS = 1/Rs plus M1's output conductance.

Without M4 the output is taken at Y. With M4, and M10 if given, the output is the current into Z, gm4 vy + gm10 vx, so the noise of M2 and of the sources at X partly cancels: the signal drives X and Y in phase, while M2's own noise drives them in opposite phase. M2's noise cancels fully at gm10 Rs = gm4 ZY, the real form of the cancellation condition in slatik architecture. The gyrator loop and the resistance at Z scale signal and noise alike, so they drop out. The model neglects the return of M10's current to Y through M3, and the output conductance of M2 inside the closed loop. M5, M6, M11, the output follower and the gate resistance of the layout are not in the model.

Input resistance
----------------

The input resistance looking into M2's source is::

    Rin = (rds2 + ZY) / (1 + (gm2 + gmb2) rds2)

``input_resistance`` evaluates it with gds2 = 1/rds2, so that gds2 = 0 gives 1/(gm2 + gmb2). ``s11_db`` gives the reflection against 50 ohm for a real Rin. A large ZY raises Rin above 50 ohm: a device with rds2 = 333 ohm and gm2 + gmb2 = 22 mS reads 88 ohm (-11.2 dB) at ZY = 400 ohm and 100 ohm (-9.5 dB) at ZY = 500 ohm. ``Lna.input_resistance`` adds M1's output resistance in parallel.

First point
-----------

``first_point`` takes M2 (about 20 mS), ZY (about 400 ohm) and Rf, and returns the gm3 that sets gm3' = gm3 / (1 + gm3 Rf) = 1/ZY, which is gm3 = 1 / (ZY - Rf). It also returns the noise figure of the full model and of eq. (6), Rin and S11. M3 is taken without body effect or output conductance, as in eq. (6), and ZY must exceed Rf.

Comparison with ngspice
-----------------------

``tests/test_noise_model.py`` compares the full model with ngspice .noise of two reduced circuits at 1.84 GHz, tt and 27 C, and requires the noise figures to agree within 0.3 dB. The decks are in tests/cases/noise. Both have a 50 ohm source held at 290 K with dtemp, a 100 pF DC block, an ideal 2 mA sink as M1 (as in the study's Fig. 7) and an sg13_lv_nmos M2 (w = 160u, l = 0.13u, ng = 80) with its gate at 0.75 V.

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
