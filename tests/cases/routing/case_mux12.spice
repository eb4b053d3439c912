* case_mux12: transmission-gate multiplexer with buffered inputs and a driven
* output, X = S ? A1 : A0 (12 transistors)
.subckt case_mux12 A0 A1 S X VDD VSS
MN0 B0 A0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP0 B0 A0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MN1 B1 A1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP1 B1 A1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MN2 SN S VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP2 SN S VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MN3 M SN B0 VSS sg13_lv_nmos w=0.50u l=0.13u
MP3 M S B0 VDD sg13_lv_pmos w=0.60u l=0.13u
MN4 M S B1 VSS sg13_lv_nmos w=0.50u l=0.13u
MP4 M SN B1 VDD sg13_lv_pmos w=0.60u l=0.13u
MN5 X M VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP5 X M VDD VDD sg13_lv_pmos w=0.90u l=0.13u
.ends case_mux12
