* vemta held-out device pairs, W = 0.42 um, L = 0.13 um
* signoff drops this line and loads the corner's mismatch sections
.lib cornerMOSlv.lib mos_tt_mismatch
* the control block sweeps to vdd, so it needs the parameter as a vector
.csparam vdd={vdd}

* bias
vsupply vdd 0 {vdd}
vgate gn 0 0
* the pmos gate and drain sit as far below vdd as the nmos ones above ground
egate gp 0 vdd gn 1
vdrain dn 0 0.05
edrain dp 0 vdd dn 1

* nmos pairs, devices 2k and 2k+1
xn0 n0 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u
vn0 dn n0 0
xn1 n1 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u
vn1 dn n1 0
xn2 n2 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u
vn2 dn n2 0
xn3 n3 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u
vn3 dn n3 0
xn4 n4 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u
vn4 dn n4 0
xn5 n5 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u
vn5 dn n5 0
xn6 n6 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u
vn6 dn n6 0
xn7 n7 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u
vn7 dn n7 0
xn8 n8 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u
vn8 dn n8 0
xn9 n9 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u
vn9 dn n9 0
xn10 n10 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u
vn10 dn n10 0
xn11 n11 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u
vn11 dn n11 0
xn12 n12 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u
vn12 dn n12 0
xn13 n13 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u
vn13 dn n13 0
xn14 n14 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u
vn14 dn n14 0
xn15 n15 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u
vn15 dn n15 0
xn16 n16 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u
vn16 dn n16 0
xn17 n17 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u
vn17 dn n17 0
xn18 n18 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u
vn18 dn n18 0
xn19 n19 gn 0 0 sg13_lv_nmos w=0.42u l=0.13u
vn19 dn n19 0

* pmos pairs, devices 2k and 2k+1
xp0 p0 gp vdd vdd sg13_lv_pmos w=0.42u l=0.13u
vp0 dp p0 0
xp1 p1 gp vdd vdd sg13_lv_pmos w=0.42u l=0.13u
vp1 dp p1 0
xp2 p2 gp vdd vdd sg13_lv_pmos w=0.42u l=0.13u
vp2 dp p2 0
xp3 p3 gp vdd vdd sg13_lv_pmos w=0.42u l=0.13u
vp3 dp p3 0
xp4 p4 gp vdd vdd sg13_lv_pmos w=0.42u l=0.13u
vp4 dp p4 0
xp5 p5 gp vdd vdd sg13_lv_pmos w=0.42u l=0.13u
vp5 dp p5 0
xp6 p6 gp vdd vdd sg13_lv_pmos w=0.42u l=0.13u
vp6 dp p6 0
xp7 p7 gp vdd vdd sg13_lv_pmos w=0.42u l=0.13u
vp7 dp p7 0
xp8 p8 gp vdd vdd sg13_lv_pmos w=0.42u l=0.13u
vp8 dp p8 0
xp9 p9 gp vdd vdd sg13_lv_pmos w=0.42u l=0.13u
vp9 dp p9 0
xp10 p10 gp vdd vdd sg13_lv_pmos w=0.42u l=0.13u
vp10 dp p10 0
xp11 p11 gp vdd vdd sg13_lv_pmos w=0.42u l=0.13u
vp11 dp p11 0
xp12 p12 gp vdd vdd sg13_lv_pmos w=0.42u l=0.13u
vp12 dp p12 0
xp13 p13 gp vdd vdd sg13_lv_pmos w=0.42u l=0.13u
vp13 dp p13 0
xp14 p14 gp vdd vdd sg13_lv_pmos w=0.42u l=0.13u
vp14 dp p14 0
xp15 p15 gp vdd vdd sg13_lv_pmos w=0.42u l=0.13u
vp15 dp p15 0
xp16 p16 gp vdd vdd sg13_lv_pmos w=0.42u l=0.13u
vp16 dp p16 0
xp17 p17 gp vdd vdd sg13_lv_pmos w=0.42u l=0.13u
vp17 dp p17 0
xp18 p18 gp vdd vdd sg13_lv_pmos w=0.42u l=0.13u
vp18 dp p18 0
xp19 p19 gp vdd vdd sg13_lv_pmos w=0.42u l=0.13u
vp19 dp p19 0

.save i(vn0) i(vn1) i(vn2) i(vn3) i(vn4) i(vn5) i(vn6) i(vn7) i(vn8) i(vn9)
+ i(vn10) i(vn11) i(vn12) i(vn13) i(vn14) i(vn15) i(vn16) i(vn17) i(vn18) i(vn19)
+ i(vp0) i(vp1) i(vp2) i(vp3) i(vp4) i(vp5) i(vp6) i(vp7) i(vp8) i(vp9)
+ i(vp10) i(vp11) i(vp12) i(vp13) i(vp14) i(vp15) i(vp16) i(vp17) i(vp18) i(vp19)

.control
set num_threads=1
set filetype=binary
set appendwrite
dc vgate 0 $&vdd 0.01
write pairs.raw
alter vdrain dc=$&vdd
dc vgate 0 $&vdd $&vdd
write pairs.raw
.endc
.end
