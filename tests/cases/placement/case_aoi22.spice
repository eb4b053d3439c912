* case_aoi22: Y = !(A1 & A2 | B1 & B2), eight transistors
.subckt case_aoi22 A1 A2 B1 B2 Y VDD VSS
MN0 Y A1 n1 VSS sg13_lv_nmos w=0.60u l=0.13u
MN1 n1 A2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN2 Y B1 n2 VSS sg13_lv_nmos w=0.60u l=0.13u
MN3 n2 B2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP0 n3 A1 VDD VDD sg13_lv_pmos w=0.92u l=0.13u
MP1 n3 A2 VDD VDD sg13_lv_pmos w=0.92u l=0.13u
MP2 Y B1 n3 VDD sg13_lv_pmos w=0.92u l=0.13u
MP3 Y B2 n3 VDD sg13_lv_pmos w=0.92u l=0.13u
.ends case_aoi22
