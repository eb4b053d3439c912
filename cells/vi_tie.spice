* vi_tie: constant high (HI) and low (LO) in one cell
* MN0 holds net1 at VSS, so MP0 pulls HI to VDD; HI turns MN1 on, which
* pulls LO to VSS. No gate connects to a supply rail.
.subckt vi_tie HI LO VDD VSS
MN0 net1 net1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP0 HI net1 VDD VDD sg13_lv_pmos w=0.92u l=0.13u
MN1 LO HI VSS VSS sg13_lv_nmos w=0.67u l=0.13u
.ends vi_tie
