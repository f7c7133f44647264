* ntap_ring: a closed well-contact ring in NWell around a 10 x 6 um opening
.subckt ntap_ring VDD
.ends
