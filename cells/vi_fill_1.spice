* vi_fill_1: fill of one site, rails and wells only
.subckt vi_fill_1 VDD VSS
.ends vi_fill_1
