* fingers, extracted by Magic
.subckt cell vdd vss in out
X0 out in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=0.5p pd=3u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=39.392p ps=0.26312m w=2u l=0.13u pre_layout=0
X3 out in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u
+ pre_layout=0
X4 out in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X5 out in vdd vdd sg13_lv_pmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.3u pre_layout=0
Cw0 in out 1.5e-16
Cw1 out vss 2.25e-15
.ends cell
