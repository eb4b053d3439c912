* case_nand2: two-input NAND, series NMOS stack with a plain middle node
.subckt case_nand2 A B Y VDD VSS
MN0 Y A n1 VSS sg13_lv_nmos w=0.60u l=0.13u
MN1 n1 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.92u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=0.92u l=0.13u
.ends case_nand2
