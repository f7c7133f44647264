LNA
===

The LNA is the inductorless tunable amplifier for 1.80 to 1.88 GHz and 2.40 to 2.48 GHz described in slatik architecture, section LNA. It is not built yet. This description holds the rules that the project adds to that design, and grows with the schematic.

Low-frequency loop
------------------

At 1.2 V the gyrator cannot be DC-coupled, so M4's gate is coupled from Y and M3's gate from Z through MIM capacitors with rppd bias resistors, and the Z servo holds Z's DC level through M6. M10's gate is coupled from X in the same way, and X follows Y through M2's output conductance, with a reverse transfer gds2 / (gm2 + gmb2) of 0.078 to 0.113 over the five corners at 2 mA. Each coupling and the servo therefore acts as a high-pass section inside one loop that closes through Z. Above their corners and below the band, its gain is T = (gm4 + A gm10) RZ, where A is M2's reverse transfer. The M4 path is about 15 at BAND low and, because gm4 scales with the square of the resonance frequency, about 1.76 times larger at BAND high. The M10 path adds 5 to 11 that do not change with BAND.

The couplings of M3, M4 and M10, the Z servo and the gyrator are designed as one loop. The loop keeps at least 45 degrees of phase margin below 100 MHz at every corner, at the crossings and at both BAND settings, and BAND high is the harder case. Three equal sections would be stable only for T below 8, and staggering the corners within the budgeted time constants does not give the margin on its own, so the corners are staggered and the loop gain below the band is limited as well. The margin has no row in the specification, so it is a constraint of the sizing and a schematic-level check of the project's own, like the saturation margin. The check breaks the loop at Z, which every path shares, and again at the servo's output with the gyrator closed. It injects both voltage and current at each break, because the coupling nodes are of high impedance.

Settling from EN is budgeted from the closed-loop poles of this loop, not from the single RC products of the couplings and the servo. Its slow pole lies near RC (1 + T), so it is budgeted at its worst corner: ss_cold_low at BAND high, with wcs passives. For a short settling time, EN starts the loop near its operating point. For a fixed interval after EN rises, the coupling bias resistors are bypassed and the servo runs with a fast time constant. Settling is judged as the enable row defines it, to 1 dB of the tone's amplitude, which is 10.9% of it.

Kick bench
----------

The kick bench runs with EN high and no tone, at both BAND settings. A 100 ps current pulse of 5 fC is placed into Z, which is labelled on metal in the layout so that the pulse and the probe reach it in the extracted netlist. The bench prints ring_db as the specification defines it, the output amplitude 50 ns after the pulse relative to its peak, which judges the fast ringing of the gyrator.

The bench also follows Z's deviation from its operating point for 5 us after the pulse, through an ideal 50 MHz low-pass on the probe, so that the fast ringing does not set the reference. It prints ring_z_db, the largest deviation over the last microsecond relative to the largest deviation between 50 ns and 1 us. The project's own row ring_down_z in signoff/lna.toml holds it to at most -20 dB. The pulse seeds the low-frequency loop 34 to 46 dB below its own peak at Z, and a loop that grows slowly would stay below that peak for the whole 5 us. In the study model a 5 fC pulse lifts Z by about 8 mV and leaves the slow deviation at 40 to 120 uV, well above ngspice's default voltage tolerance of 1 uV.

The output alone cannot judge the low-frequency loop. The 8.8 pF DC block into 50 ohm passes a 2.5 MHz oscillation at Z about 36 dB less than the follower passes the fast kick.
