* case_aoi21: Y = !(A1 & A2 | B)
.subckt case_aoi21 A1 A2 B Y VDD VSS
MN0 Y A1 n1 VSS sg13_lv_nmos w=0.60u l=0.13u
MN1 n1 A2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN2 Y B VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP0 n2 A1 VDD VDD sg13_lv_pmos w=0.92u l=0.13u
MP1 n2 A2 VDD VDD sg13_lv_pmos w=0.92u l=0.13u
MP2 Y B n2 VDD sg13_lv_pmos w=0.92u l=0.13u
.ends case_aoi21
