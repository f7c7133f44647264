* ptap_ring: a closed substrate-contact ring around a 10 x 6 um opening
.subckt ptap_ring VSS
.ends
