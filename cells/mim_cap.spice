* mim_cap: 8.8 pF in two cmim units of 54.16 x 54.16 um in parallel, top plate on TopMetal1, bottom plate on Metal5
.subckt mim_cap TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=54.16u l=54.16u
XC2 TOP BOTTOM cap_cmim w=54.16u l=54.16u
.ends
