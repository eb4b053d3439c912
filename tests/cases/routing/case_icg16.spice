* case_icg16: clock gate; a latch transparent while CLK is low takes E into X,
* and GCLK = CLK AND X (16 transistors)
.subckt case_icg16 CLK E GCLK VDD VSS
MN0 CN CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP0 CN CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MN1 X CN E VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 X CLK E VDD sg13_lv_pmos w=0.60u l=0.13u
MN2 EL X VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP2 EL X VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MN3 X EL n1 VSS sg13_lv_nmos w=0.40u l=0.13u
MN4 n1 CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP3 X EL n2 VDD sg13_lv_pmos w=0.50u l=0.13u
MP4 n2 CN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN5 NG X n3 VSS sg13_lv_nmos w=0.60u l=0.13u
MN6 n3 CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP5 NG X VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MP6 NG CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MN7 GCLK NG VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP7 GCLK NG VDD VDD sg13_lv_pmos w=0.90u l=0.13u
.ends case_icg16
