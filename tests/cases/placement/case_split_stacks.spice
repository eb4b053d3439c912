* case_split_stacks: series stacks with four different gates; the least width
* needs split gate columns (an NMOS and a PMOS gate of different nets in one column)
.subckt case_split_stacks A B C D Y VDD VSS
MN0 Y A n1 VSS sg13_lv_nmos w=0.40u l=0.13u
MN1 n1 B VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP0 Y C n2 VDD sg13_lv_pmos w=0.60u l=0.13u
MP1 n2 D VDD VDD sg13_lv_pmos w=0.60u l=0.13u
.ends case_split_stacks
