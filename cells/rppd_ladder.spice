* rppd_ladder: 8 rppd units of 1 x 7.5 um in series, every tap a pin, a dummy unit at each end, in a ptap ring
.subckt rppd_ladder T0 T1 T2 T3 T4 T5 T6 T7 T8 VSS
XR1 T0 T1 VSS rppd w=1u l=7.5u
XR2 T1 T2 VSS rppd w=1u l=7.5u
XR3 T2 T3 VSS rppd w=1u l=7.5u
XR4 T3 T4 VSS rppd w=1u l=7.5u
XR5 T4 T5 VSS rppd w=1u l=7.5u
XR6 T5 T6 VSS rppd w=1u l=7.5u
XR7 T6 T7 VSS rppd w=1u l=7.5u
XR8 T7 T8 VSS rppd w=1u l=7.5u
* dummies with both heads on the ring
XD1 VSS VSS VSS rppd w=1u l=7.5u
XD2 VSS VSS VSS rppd w=1u l=7.5u
.ends
