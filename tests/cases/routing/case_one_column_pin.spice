* case_one_column_pin: two-input OR, a NOR gate and an output inverter; the
* pin D is one gate column, which in the NOR gate's natural placement lies
* between the NMOS and the PMOS stubs of the NOR output YN (6 transistors)
.subckt case_one_column_pin A D X VDD VSS
MN0 YN A VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MN1 YN D VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP1 YN D n1 VDD sg13_lv_pmos w=0.80u l=0.13u
MN2 X YN VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP2 X YN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
.ends case_one_column_pin
