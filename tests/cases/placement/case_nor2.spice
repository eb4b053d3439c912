* case_nor2: two-input NOR, series PMOS stack with a plain middle node
.subckt case_nor2 A B Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MN1 Y B VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP1 Y B n1 VDD sg13_lv_pmos w=1.00u l=0.13u
.ends case_nor2
