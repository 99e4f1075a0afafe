* four quad fingers, a dummy and two wire capacitors, in Magic's form
.subckt pair gp ifp lop vss
X0 ifp gp lop vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.3u pre_layout=0
X1 lop gp ifp vss sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.3u pre_layout=0
X2 ifp gp lop vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.3u pre_layout=0
X3 ifp gp lop vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=2u l=0.3u pre_layout=0
X4 lop lop lop vss sg13_lv_nmos ad=0.57p pd=3.38u as=0 ps=0 w=3u l=0.3u pre_layout=0
Cw0 gp ifp 1.5e-15
Cw1 lop vss 1.1e-15
.ends pair
