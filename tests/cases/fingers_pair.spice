* Test netlist in the form of Magic's extraction, written for tests/test_fingers.py
.subckt buffer VDD VSS INP INN OUT TRIM1 TRIM0
X0 a g b VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=1u pre_layout=0
X1 b g a VSS sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=4u l=1u pre_layout=0
X2 a g b VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=1u pre_layout=0
X3 a g2 b VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X4 a g b VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X5 OUT vbp VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X6 a b VSS rppd l=1.2u w=1u
C0 a b 1.5f
.ends buffer
