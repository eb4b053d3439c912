* ============================================================================
* continued.spice    subcircuit with continued lines and units
* ============================================================================
.subckt vi_case A B
+ Y VDD VSS
MN0 Y A net1 VSS sg13_lv_nmos w=0.67u l=0.13u
MN1 net1 B VSS VSS sg13_lv_nmos
+ w=300n l=130n
MP0 Y A VDD VDD sg13_lv_pmos W=0.92U L=0.13U ; inline note
.ends vi_case
