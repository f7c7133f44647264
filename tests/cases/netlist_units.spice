* resistors held as units, one plain, three in parallel and three in series, below a top cell
.subckt top A B VSS
xinner A B mid VSS inner
xr9 A mid VSS rppd w=1u l=5u
.ends top

.subckt inner A B C VSS
xr1 A VSS VSS rppd w=0.5u l=3.66u
xr2_1 A B VSS rppd w=2u l=0.705u
xr2_2 A B VSS rppd w=2u l=0.705u
xr2_3 A B VSS rppd w=2u l=0.705u
xr3_1 B s1 VSS rppd w=0.5u l=71.03u
xr3_2 s1 s2 VSS rppd w=0.5u l=71.03u
xr3_3 s2 C VSS rppd w=0.5u l=71.03u
xm1 C A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends inner
