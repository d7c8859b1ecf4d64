* comparator, extracted by Magic
.subckt comparator vdd col ramp az en ibp out vss
X0 d1 x tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1.2u pre_layout=0
X1 d2 y tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1.2u pre_layout=0
X2 y vss cap_cmim l=51.6u w=51.6u
Cw0 x vss 1.0e-14
Cw1 x y 2.0e-15
Cw2 y vss 1.03e-14
Cw3 d1 vss 40f
Cw4 d2 vdd 4.1e-14
Cw5 v1 vss 3.0e-14
Cw6 v2 vss 2.9e-14
Cw7 o1 o2 1.0e-15
Cw8 o1 vss 7.0e-15
Cw9 o2 vss 7.2e-15
Cw10 z1 vss 1.0e-14
Cw11 z2 vss 1.0e-14
Cw12 m1 vss 1.2e-14
Cw13 m2 vss 1.3e-14
.ends comparator
