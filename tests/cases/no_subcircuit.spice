* ============================================================================
* no_subcircuit.spice    device lines without a subcircuit
* ============================================================================
MN0 Y A VSS VSS sg13_lv_nmos w=0.67u l=0.13u
