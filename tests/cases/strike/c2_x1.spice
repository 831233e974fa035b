* ==============================================================================
* c2_x1.spice  c2_x1 as signoff extract wrote it, kept fixed for the tests
* ==============================================================================

* c2_x1, extracted by Magic
.subckt c2_x1 A B RN Y VDD VSS
X0 VDD B p2 VDD sg13_hv_pmos ad=0.576p pd=2.88u as=0.576p ps=2.88u w=2.4u l=0.5u pre_layout=0
X1 VSS yb Y VSS sg13_hv_nmos ad=0.474p pd=1.99u as=0.408p ps=3.08u w=1.2u l=0.6u pre_layout=0
X2 n2 A foot VSS sg13_hv_nmos ad=0.228p pd=1.58u as=0.228p ps=1.58u w=1.2u l=0.6u pre_layout=0
X3 n2 Y yb VSS sg13_hv_nmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=0.6u pre_layout=0
X4 p2 A VDD VDD sg13_hv_pmos ad=0.576p pd=2.88u as=0.576p ps=2.88u w=2.4u l=0.5u pre_layout=0
X5 VDD yb Y VDD sg13_hv_pmos ad=0.816p pd=5.48u as=0.936p ps=5.58u w=2.4u l=0.5u pre_layout=0
X6 foot RN VSS VSS sg13_hv_nmos ad=0.228p pd=1.58u as=0.474p ps=1.99u w=1.2u l=0.6u pre_layout=0
X7 p2 Y yb VDD sg13_hv_pmos ad=0.936p pd=5.58u as=0.576p ps=2.88u w=2.4u l=0.5u pre_layout=0
X8 yb A n1 VSS sg13_hv_nmos ad=0.228p pd=1.58u as=0.15p ps=1.45u w=1.2u l=0.6u pre_layout=0
X9 n1 B foot VSS sg13_hv_nmos ad=0.15p pd=1.45u as=0.228p ps=1.58u w=1.2u l=0.6u pre_layout=0
X10 VDD RN yb VDD sg13_hv_pmos ad=0.576p pd=2.88u as=0.816p ps=5.48u w=2.4u l=0.5u pre_layout=0
X11 yb A p1 VDD sg13_hv_pmos ad=0.576p pd=2.88u as=0.42p ps=2.75u w=2.4u l=0.5u pre_layout=0
X12 foot B n2 VSS sg13_hv_nmos ad=0.228p pd=1.58u as=0.228p ps=1.58u w=1.2u l=0.6u pre_layout=0
X13 p1 B VDD VDD sg13_hv_pmos ad=0.42p pd=2.75u as=0.576p ps=2.88u w=2.4u l=0.5u pre_layout=0
Cw0 A B 1.9821e-16
Cw1 A RN 1.1267e-16
Cw2 A VDD 8.3522e-16
Cw3 A VSS 5.9284e-16
Cw4 A Y 6.897e-17
Cw5 A foot 6.489e-17
Cw6 A n2 9.9e-17
Cw7 A p2 2.94e-16
Cw8 A yb 1.10245e-15
Cw9 B VDD 7.6545e-16
Cw10 B VSS 4.9429e-16
Cw11 B Y 1.589e-17
Cw12 B foot 9.988e-17
Cw13 B n2 1.1378e-16
Cw14 B p2 1.3114e-16
Cw15 B yb 1.612e-17
Cw16 RN VDD 3.789e-16
Cw17 RN VSS 3.0133e-16
Cw18 RN Y 2.5e-17
Cw19 RN foot 2.921e-17
Cw20 RN n2 1.64e-18
Cw21 RN yb 3.6661e-16
Cw22 VDD Y 4.7992e-16
Cw23 VDD foot 1.786e-17
Cw24 VDD n2 7.86e-18
Cw25 VDD p1 4.703e-17
Cw26 VDD p2 4.0688e-16
Cw27 VDD yb 1.12346e-15
Cw28 VSS Y 6.8039e-16
Cw29 VSS foot 5.0819e-16
Cw30 VSS n1 1.7e-17
Cw31 VSS n2 2.3308e-16
Cw32 VSS p2 1.2161e-16
Cw33 VSS yb 4.8933e-16
Cw34 Y foot 7.43e-18
Cw35 Y n2 8.7284e-16
Cw36 Y p2 1.3147e-16
Cw37 Y yb 2.13068e-15
Cw38 foot n2 1.4361e-16
Cw39 foot yb 1.18e-18
Cw40 n2 p2 1.804e-17
Cw41 n2 yb 6.43e-17
Cw42 p1 p2 2.38e-18
Cw43 p1 yb 2.89e-18
Cw44 p2 yb 1.4765e-16
.ends c2_x1
