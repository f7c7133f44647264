* schematics of the guard-ring check cases, one subcircuit a case cell
.subckt clean_nmos D G S VSS
XM1 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=2
XD1 S VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XD2 S VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends

.subckt clean_pmos D G S VDD
XM1 D G S VDD sg13_lv_pmos w=2u l=0.13u ng=2
.ends

.subckt nmos_half D G S VSS
XM1 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends

* the nmos one level down, in a subcircuit of the same file
.subckt clean_nmos_nested D G S VSS
XH D G S VSS nmos_half
.ends

.subckt ring_only VSS
.ends

* a layout without gates against a schematic with an nmos
.subckt ring_only_with_nmos D G S VSS
XM1 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends

* an nmos layout against a schematic without MOS
.subckt nmos_without_mos VSS
.ends

* an nmos layout against a schematic holding a pmos only
.subckt nmos_as_pmos D G S VDD
XM1 D G S VDD sg13_lv_pmos w=2u l=0.13u ng=2
.ends

.subckt pcell_emptied D G S VSS
XM1 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends

* an instance line the reader cannot parse
.subckt garbled_schematic D G S VSS
XM1 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=2
R1 D S 1k
.ends
