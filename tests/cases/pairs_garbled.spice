* comparator, extracted by Magic
.subckt comparator vdd col ramp az en ibp out vss
Cw0 x vss 1.0e-14
Cw1 y vss 1.0e-14
Cw2 d1 vss 4.0e-14
Cw3 d2 vss 4.0e-14
Cw4 v1 vss 3.0e-1x4
Cw5 v2 vss 3.0e-14
Cw6 o1 vss 8.0e-15
Cw7 o2 vss 8.0e-15
Cw8 z1 vss 1.0e-14
Cw9 z2 vss 1.0e-14
Cw10 m1 vss 1.0e-14
Cw11 m2 vss 1.0e-14
.ends comparator
