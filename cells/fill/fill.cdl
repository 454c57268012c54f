* grpadff_fill_<n>: rails only
.subckt grpadff_fill_1 VDD VSS
.ends grpadff_fill_1

.subckt grpadff_fill_2 VDD VSS
.ends grpadff_fill_2

.subckt grpadff_fill_4 VDD VSS
.ends grpadff_fill_4
