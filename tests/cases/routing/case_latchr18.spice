* case_latchr18: latch transparent while G is high with an active-low reset
* RN in its clocked feedback gate, which holds X high and Q low while RN is
* low and G is low; Q and its complement QN are driven outside the loop
* (18 transistors)
.subckt case_latchr18 D G RN Q QN VDD VSS
MN0 GN G VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP0 GN G VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MN1 DN D VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP1 DN D VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MN2 X G DN VSS sg13_lv_nmos w=0.50u l=0.13u
MP2 X GN DN VDD sg13_lv_pmos w=0.60u l=0.13u
MN3 XB X VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP3 XB X VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MP4 X XB n2 VDD sg13_lv_pmos w=0.50u l=0.13u
MP5 X RN n2 VDD sg13_lv_pmos w=0.50u l=0.13u
MP6 n2 G VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MN4 X XB n1 VSS sg13_lv_nmos w=0.50u l=0.13u
MN5 n1 RN n5 VSS sg13_lv_nmos w=0.50u l=0.13u
MN6 n5 GN VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN7 Q X VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP7 Q X VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MN8 QN Q VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP8 QN Q VDD VDD sg13_lv_pmos w=0.60u l=0.13u
.ends case_latchr18
