* case_wall_inverter: an inverter of two parallel pairs whose output crosses
* the gap on a Metal2 wall by the designer's choice (--metal2-wall Y), so
* that the kit's DRC, LVS and LEF checks and the abutment check judge a wall
* (4 transistors)
.subckt case_wall_inverter A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u
.ends case_wall_inverter
