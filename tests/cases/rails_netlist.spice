* A small flat netlist in the form of Magic's resistance extraction: the rails
* split into nodes named after them, devices in either terminal order
.subckt buffer VDD VSS INP INN OUT TRIM1 TRIM0 PD
X1 vbp__a_1t3 vbp__a_1t2 VDD__label4xt7 VDD__label4xt6 sg13_lv_pmos ad=1p pd=8u as=0 ps=0 w=4u l=1u
X2 OUT__label3xt1 vbpo__a_5t1 VDD__label4xt20 VDD__label4xt2 sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=1u
X3 VDD__label4xt21 vbpo__a_5t2 OUT__label3xt2 VDD__label4xt2 sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=1u
X4 xin_tail__w_1t1 vbp__a_1t7 VDD__label4xt30 VDD__label4xt30 sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=1u
X5 vbn__a_2t1 vbn__a_2t2 VSS__label2xt5 VSS__label2xt4 sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=8u
X6 VSS__label2xt40 n2__a_3t1 net_mid__a_4t1 VSS__label2xt4 sg13_lv_nmos ad=1p pd=4u as=1p ps=4u
+ w=4u l=1u
X7 net_mid__a_4t2 n2__a_3t2 VSS__label2xt41 VSS__label2xt4 sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u
X8 OUT__label3xt3 n2__a_3t3 net_mid__a_4t3 VSS__label2xt4 sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u
X9 n2__a_3t4 vbn__a_2t3 VSS__label2xt50 VSS__label2xt4 sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=8u
X10 net_1 net_2 VSS rppd l=1.2u w=1u
X11 OUT__label3xt4 vbpa__a_6t1 VDD__label4xt60 VDD__label4xt2 sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=1u
Rw1 VDD VDD__label4xt7 1.5
Rw2 VDD VDD__label4xt20 3.0
.ends buffer
