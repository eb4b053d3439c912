* vi_fill_2: fill of two sites, rails and wells only
.subckt vi_fill_2 VDD VSS
.ends vi_fill_2
