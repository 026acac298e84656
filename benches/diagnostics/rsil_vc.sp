rsil_vc: R1 string current against the voltage across it, vg end held at 0.4 V
.param runit=20.545u

* R1 STRING
vtop top 0 0.6
vbottom bottom 0 0.4
xr1 top n1 0 rsil w=1u l={runit}
xr2 n1 n2 0 rsil w=1u l={runit}
xr3 n2 n3 0 rsil w=1u l={runit}
xr4 n3 n4 0 rsil w=1u l={runit}
xr5 n4 n5 0 rsil w=1u l={runit}
xr6 n5 n6 0 rsil w=1u l={runit}
xr7 n6 n7 0 rsil w=1u l={runit}
xr8 n7 n8 0 rsil w=1u l={runit}
xr9 n8 n9 0 rsil w=1u l={runit}
xr10 n9 n10 0 rsil w=1u l={runit}
xr11 n10 n11 0 rsil w=1u l={runit}
xr12 n11 n12 0 rsil w=1u l={runit}
xr13 n12 n13 0 rsil w=1u l={runit}
xr14 n13 n14 0 rsil w=1u l={runit}
xr15 n14 n15 0 rsil w=1u l={runit}
xr16 n15 n16 0 rsil w=1u l={runit}
xr17 n16 n17 0 rsil w=1u l={runit}
xr18 n17 n18 0 rsil w=1u l={runit}
xr19 n18 n19 0 rsil w=1u l={runit}
xr20 n19 n20 0 rsil w=1u l={runit}
xr21 n20 n21 0 rsil w=1u l={runit}
xr22 n21 n22 0 rsil w=1u l={runit}
xr23 n22 n23 0 rsil w=1u l={runit}
xr24 n23 n24 0 rsil w=1u l={runit}
xr25 n24 n25 0 rsil w=1u l={runit}
xr26 n25 n26 0 rsil w=1u l={runit}
xr27 n26 n27 0 rsil w=1u l={runit}
xr28 n27 n28 0 rsil w=1u l={runit}
xr29 n28 n29 0 rsil w=1u l={runit}
xr30 n29 n30 0 rsil w=1u l={runit}
xr31 n30 n31 0 rsil w=1u l={runit}
xr32 n31 n32 0 rsil w=1u l={runit}
xr33 n32 bottom 0 rsil w=1u l={runit}

.control
set num_threads=1
dc vtop 0.45 0.75 0.005
wrdata rsil_vc.data i(vtop)
.endc
.end
