LNA
===

The LNA is the inductorless tunable amplifier for 1.80 to 1.88 GHz and 2.40 to 2.48 GHz described in slatik architecture, section LNA. It is not built yet. This description holds the rules that the project adds to that design, and grows with the schematic.

Low-frequency loop
------------------

At 1.2 V the gyrator cannot be DC-coupled, so M4's gate is coupled from Y and M3's gate from Z through MIM capacitors with rppd bias resistors, and the Z servo holds Z's DC level through M6. Each coupling and the servo acts as a high-pass section inside the gyrator loop Y, M4, Z, M3. Above their corners and below the band, the loop gain T is about gm4 RZ. It is about 15 at BAND low and, because gm4 scales with the square of the resonance frequency, about 1.76 times larger at BAND high.

The two couplings, the Z servo and the gyrator are designed as one loop. The loop keeps at least 45 degrees of phase margin at every corner and at both BAND settings, and BAND high is the harder case. Three equal sections would be stable only for T below 8, and staggering the corners within the budgeted time constants does not give the margin on its own, so the corners are staggered and the loop gain below the band is limited as well. The margin has no row in the specification, so it is a constraint of the sizing and a schematic-level check of the project's own, like the saturation margin.

Settling from EN is budgeted from the closed-loop poles of this loop, not from the single RC products of the couplings and the servo. In the study example of Design review, section Second review, case 1, the loop alone settles to 10% in 97 ns at BAND low and 161 ns at BAND high. The enable bench's hand comparison uses the same poles.

Kick bench
----------

The kick bench runs with EN high and no tone, at both BAND settings. A 100 ps current pulse of 5 fC is placed into Z. The bench keeps its output figure ring_db, the output amplitude 50 ns after the pulse relative to its peak, which judges the fast ringing of the gyrator.

The bench also follows Z's deviation from its operating point for 5 us after the pulse. It fails unless the largest deviation over the last microsecond is at least 20 dB below the largest deviation between 50 ns and 1 us, and the ring_down row then fails with it. The reference excludes the fast ringing, because the pulse seeds the low-frequency loop about 50 dB below its own peak at Z, and a loop that grows slowly would stay below the peak for the whole 5 us. In the study model a 5 fC pulse lifts Z by about 8 mV and leaves the slow deviation at 40 to 120 uV, well above ngspice's default voltage tolerance of 1 uV.

The output alone cannot judge the low-frequency loop. The 8.8 pF DC block into 50 ohm passes a 2.5 MHz oscillation at Z about 36 dB less than the follower passes the fast kick.
