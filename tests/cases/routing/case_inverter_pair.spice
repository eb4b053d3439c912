* case_inverter_pair: two input inverters that share their supply terminals,
* [GN, G, VSS, D, DN] in both rows, with G and D as pins; GN and DN each
* drive an output inverter (8 transistors)
.subckt case_inverter_pair D G YD YG VDD VSS
MN0 GN G VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP0 GN G VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MN1 DN D VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP1 DN D VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MN2 YG GN VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP2 YG GN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MN3 YD DN VSS VSS sg13_lv_nmos w=0.40u l=0.13u
MP3 YD DN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
.ends case_inverter_pair
