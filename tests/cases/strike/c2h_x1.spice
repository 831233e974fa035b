* ==============================================================================
* c2h_x1.spice  c2h_x1 as signoff extract wrote it, kept fixed for the tests
* ==============================================================================

* c2h_x1, extracted by Magic
.subckt c2h_x1 A B RN Y VDD VSS
X0 VDD yb0 y1 VDD sg13_hv_pmos ad=0.816p pd=5.48u as=0.816p ps=5.48u w=2.4u l=0.5u pre_layout=0
X1 VDD B p2 VDD sg13_hv_pmos ad=0.576p pd=2.88u as=0.42p ps=2.75u w=2.4u l=0.5u pre_layout=0
X2 k0 y1 yb0 VSS sg13_hv_nmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=0.6u pre_layout=0
X3 y3 yb0 VSS VSS sg13_hv_nmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=0.6u pre_layout=0
X4 m0 A VDD VDD sg13_hv_pmos ad=0.576p pd=2.88u as=0.576p ps=2.88u w=2.4u l=0.5u pre_layout=0
X5 yb2 y1 m2 VDD sg13_hv_pmos ad=0.576p pd=2.88u as=0.816p ps=5.48u w=2.4u l=0.5u pre_layout=0
X6 VDD A m2 VDD sg13_hv_pmos ad=0.576p pd=2.88u as=0.576p ps=2.88u w=2.4u l=0.5u pre_layout=0
X7 foot0 RN VSS VSS sg13_hv_nmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.6u pre_layout=0
X8 yb0 A n0 VSS sg13_hv_nmos ad=0.228p pd=1.58u as=0.15p ps=1.45u w=1.2u l=0.6u pre_layout=0
X9 m0 y3 yb0 VDD sg13_hv_pmos ad=0.816p pd=5.48u as=0.576p ps=2.88u w=2.4u l=0.5u pre_layout=0
X10 n0 B foot0 VSS sg13_hv_nmos ad=0.15p pd=1.45u as=0.228p ps=1.58u w=1.2u l=0.6u pre_layout=0
X11 y3 yb2 VDD VDD sg13_hv_pmos ad=0.816p pd=5.48u as=0.576p ps=2.88u w=2.4u l=0.5u pre_layout=0
X12 k2 B foot2 VSS sg13_hv_nmos ad=0.228p pd=1.58u as=0.228p ps=1.58u w=1.2u l=0.6u pre_layout=0
X13 VDD RN yb0 VDD sg13_hv_pmos ad=0.576p pd=2.88u as=0.936p ps=5.58u w=2.4u l=0.5u pre_layout=0
X14 ny yb0 Y VSS sg13_hv_nmos ad=0.15p pd=1.45u as=0.408p ps=3.08u w=1.2u l=0.6u pre_layout=0
X15 p0 B VDD VDD sg13_hv_pmos ad=0.42p pd=2.75u as=0.576p ps=2.88u w=2.4u l=0.5u pre_layout=0
X16 n2 A yb2 VSS sg13_hv_nmos ad=0.15p pd=1.45u as=0.228p ps=1.58u w=1.2u l=0.6u pre_layout=0
X17 foot0 B k0 VSS sg13_hv_nmos ad=0.228p pd=1.58u as=0.228p ps=1.58u w=1.2u l=0.6u pre_layout=0
X18 VSS RN foot2 VSS sg13_hv_nmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=0.6u pre_layout=0
X19 VSS yb2 ny VSS sg13_hv_nmos ad=0.228p pd=1.58u as=0.15p ps=1.45u w=1.2u l=0.6u pre_layout=0
X20 m2 B VDD VDD sg13_hv_pmos ad=0.576p pd=2.88u as=0.576p ps=2.88u w=2.4u l=0.5u pre_layout=0
X21 yb0 A p0 VDD sg13_hv_pmos ad=0.576p pd=2.88u as=0.42p ps=2.75u w=2.4u l=0.5u pre_layout=0
X22 foot2 B n2 VSS sg13_hv_nmos ad=0.228p pd=1.58u as=0.15p ps=1.45u w=1.2u l=0.6u pre_layout=0
X23 py yb0 Y VDD sg13_hv_pmos ad=0.42p pd=2.75u as=0.816p ps=5.48u w=2.4u l=0.5u pre_layout=0
X24 VSS yb2 y1 VSS sg13_hv_nmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.6u pre_layout=0
X25 VDD B m0 VDD sg13_hv_pmos ad=0.576p pd=2.88u as=0.576p ps=2.88u w=2.4u l=0.5u pre_layout=0
X26 p2 A yb2 VDD sg13_hv_pmos ad=0.42p pd=2.75u as=0.576p ps=2.88u w=2.4u l=0.5u pre_layout=0
X27 yb2 RN VDD VDD sg13_hv_pmos ad=0.936p pd=5.58u as=0.576p ps=2.88u w=2.4u l=0.5u pre_layout=0
X28 k0 A foot0 VSS sg13_hv_nmos ad=0.228p pd=1.58u as=0.228p ps=1.58u w=1.2u l=0.6u pre_layout=0
X29 yb2 y3 k2 VSS sg13_hv_nmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.6u pre_layout=0
X30 VDD yb2 py VDD sg13_hv_pmos ad=0.576p pd=2.88u as=0.42p ps=2.75u w=2.4u l=0.5u pre_layout=0
X31 foot2 A k2 VSS sg13_hv_nmos ad=0.228p pd=1.58u as=0.228p ps=1.58u w=1.2u l=0.6u pre_layout=0
Cw0 A B 3.29399e-15
Cw1 A RN 4.5422e-16
Cw2 A VDD 1.59001e-15
Cw3 A VSS 1.33845e-15
Cw4 A Y 1.462e-17
Cw5 A foot0 6.988e-17
Cw6 A foot2 6.806e-17
Cw7 A k0 1.3418e-16
Cw8 A k2 2.0288e-16
Cw9 A m0 4.935e-17
Cw10 A m2 4.935e-17
Cw11 A y1 3.5318e-16
Cw12 A y3 3.5324e-16
Cw13 A yb0 6.8998e-16
Cw14 A yb2 4.8692e-16
Cw15 B RN 2.83381e-15
Cw16 B VDD 1.54217e-15
Cw17 B VSS 1.08077e-15
Cw18 B Y 1.221e-17
Cw19 B foot0 1.0041e-16
Cw20 B foot2 1.0041e-16
Cw21 B k0 4.96e-17
Cw22 B k2 5.16e-17
Cw23 B m0 5.691e-17
Cw24 B m2 5.691e-17
Cw25 B y1 2.021e-17
Cw26 B y3 2.014e-17
Cw27 B yb0 5.262e-17
Cw28 B yb2 5.542e-17
Cw29 RN VDD 1.01026e-15
Cw30 RN VSS 8.8861e-16
Cw31 RN Y 1.902e-17
Cw32 RN foot0 3.293e-17
Cw33 RN foot2 3.293e-17
Cw34 RN k0 1.47e-18
Cw35 RN k2 1.47e-18
Cw36 RN m0 1.2639e-16
Cw37 RN m2 1.2639e-16
Cw38 RN py 2.48e-18
Cw39 RN y1 2.723e-17
Cw40 RN y3 3.779e-17
Cw41 RN yb0 1.9498e-16
Cw42 RN yb2 1.8584e-16
Cw43 VDD Y 3.5659e-16
Cw44 VDD foot0 1.786e-17
Cw45 VDD foot2 1.786e-17
Cw46 VDD k0 4.1e-18
Cw47 VDD k2 4.12e-18
Cw48 VDD m0 3.0719e-16
Cw49 VDD m2 3.0736e-16
Cw50 VDD p0 4.707e-17
Cw51 VDD p2 4.707e-17
Cw52 VDD py 1.852e-17
Cw53 VDD y1 5.1321e-16
Cw54 VDD y3 4.4872e-16
Cw55 VDD yb0 1.22418e-15
Cw56 VDD yb2 1.41764e-15
Cw57 VSS Y 2.7501e-16
Cw58 VSS foot0 5.1617e-16
Cw59 VSS foot2 5.1617e-16
Cw60 VSS k0 2.1397e-16
Cw61 VSS k2 1.4829e-16
Cw62 VSS m0 6.42e-18
Cw63 VSS m2 6.12e-18
Cw64 VSS n0 1.701e-17
Cw65 VSS n2 1.701e-17
Cw66 VSS ny 1.07e-17
Cw67 VSS y1 4.2452e-16
Cw68 VSS y3 3.511e-16
Cw69 VSS yb0 9.1201e-16
Cw70 VSS yb2 1.25299e-15
Cw71 Y ny 4.49e-18
Cw72 Y py 8.31e-18
Cw73 Y y1 4.874e-17
Cw74 Y y3 1.481e-17
Cw75 Y yb0 6.3405e-16
Cw76 Y yb2 2.852e-17
Cw77 foot0 k0 1.6348e-16
Cw78 foot2 k2 1.5943e-16
Cw79 k0 m0 4.42e-18
Cw80 k0 y1 1.5002e-16
Cw81 k0 yb0 3.576e-16
Cw82 k0 yb2 1.241e-17
Cw83 k2 m2 4.42e-18
Cw84 k2 y3 2.2602e-16
Cw85 k2 yb0 1.241e-17
Cw86 k2 yb2 3.61e-16
Cw87 m0 m2 1.61e-18
Cw88 m0 p0 1.19e-18
Cw89 m0 y1 1.8724e-16
Cw90 m0 y3 2.4963e-16
Cw91 m0 yb0 1.01509e-15
Cw92 m2 p2 1.19e-18
Cw93 m2 y1 3.1569e-16
Cw94 m2 y3 1.8724e-16
Cw95 m2 yb2 9.9901e-16
Cw96 ny yb0 2.56e-18
Cw97 ny yb2 2.43e-18
Cw98 p0 yb0 5.68e-18
Cw99 p2 yb2 5.68e-18
Cw100 py y1 5.1e-18
Cw101 py y3 6.03e-18
Cw102 py yb0 9.63e-18
Cw103 py yb2 9.63e-18
Cw104 y1 y3 1.1251e-15
Cw105 y1 yb0 5.515e-16
Cw106 y1 yb2 6.3803e-16
Cw107 y3 yb0 1.19644e-15
Cw108 y3 yb2 8.7241e-16
Cw109 yb0 yb2 1.16073e-15
.ends c2h_x1
