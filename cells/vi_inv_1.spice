* vi_inv_1: inverter, drive 1
* Wn fills the NMOS band (0.67 um); Wp = 0.92 um gives beta = 1.37, the
* square root of the typical Idsat ratio, inside the PMOS band (1.07 um).
.subckt vi_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.67u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.92u l=0.13u
.ends vi_inv_1
