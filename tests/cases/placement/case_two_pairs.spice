* case_two_pairs: two NMOS pairs that share a drain each and no diffusion with
* each other; every unshared terminal carries its own contact
.subckt case_two_pairs A B C D P Q R S T U VSS VDD
MN0 P A Q VSS sg13_lv_nmos w=0.40u l=0.13u
MN1 P B R VSS sg13_lv_nmos w=0.40u l=0.13u
MN2 S C T VSS sg13_lv_nmos w=0.40u l=0.13u
MN3 S D U VSS sg13_lv_nmos w=0.40u l=0.13u
.ends case_two_pairs
