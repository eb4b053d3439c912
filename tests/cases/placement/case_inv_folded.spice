* case_inv_folded: inverter wider than both bands, two fingers in each row
.subckt case_inv_folded A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=1.20u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.84u l=0.13u
.ends case_inv_folded
