.subckt replica_copy top bottom
* one string of the bias block's R_rep, fifty 150 Ohm rsil units in series, which carries one DAC current
xunit1 top n1 bottom rsil w=1u l=20.545u
xunit2 n1 n2 bottom rsil w=1u l=20.545u
xunit3 n2 n3 bottom rsil w=1u l=20.545u
xunit4 n3 n4 bottom rsil w=1u l=20.545u
xunit5 n4 n5 bottom rsil w=1u l=20.545u
xunit6 n5 n6 bottom rsil w=1u l=20.545u
xunit7 n6 n7 bottom rsil w=1u l=20.545u
xunit8 n7 n8 bottom rsil w=1u l=20.545u
xunit9 n8 n9 bottom rsil w=1u l=20.545u
xunit10 n9 n10 bottom rsil w=1u l=20.545u
xunit11 n10 n11 bottom rsil w=1u l=20.545u
xunit12 n11 n12 bottom rsil w=1u l=20.545u
xunit13 n12 n13 bottom rsil w=1u l=20.545u
xunit14 n13 n14 bottom rsil w=1u l=20.545u
xunit15 n14 n15 bottom rsil w=1u l=20.545u
xunit16 n15 n16 bottom rsil w=1u l=20.545u
xunit17 n16 n17 bottom rsil w=1u l=20.545u
xunit18 n17 n18 bottom rsil w=1u l=20.545u
xunit19 n18 n19 bottom rsil w=1u l=20.545u
xunit20 n19 n20 bottom rsil w=1u l=20.545u
xunit21 n20 n21 bottom rsil w=1u l=20.545u
xunit22 n21 n22 bottom rsil w=1u l=20.545u
xunit23 n22 n23 bottom rsil w=1u l=20.545u
xunit24 n23 n24 bottom rsil w=1u l=20.545u
xunit25 n24 n25 bottom rsil w=1u l=20.545u
xunit26 n25 n26 bottom rsil w=1u l=20.545u
xunit27 n26 n27 bottom rsil w=1u l=20.545u
xunit28 n27 n28 bottom rsil w=1u l=20.545u
xunit29 n28 n29 bottom rsil w=1u l=20.545u
xunit30 n29 n30 bottom rsil w=1u l=20.545u
xunit31 n30 n31 bottom rsil w=1u l=20.545u
xunit32 n31 n32 bottom rsil w=1u l=20.545u
xunit33 n32 n33 bottom rsil w=1u l=20.545u
xunit34 n33 n34 bottom rsil w=1u l=20.545u
xunit35 n34 n35 bottom rsil w=1u l=20.545u
xunit36 n35 n36 bottom rsil w=1u l=20.545u
xunit37 n36 n37 bottom rsil w=1u l=20.545u
xunit38 n37 n38 bottom rsil w=1u l=20.545u
xunit39 n38 n39 bottom rsil w=1u l=20.545u
xunit40 n39 n40 bottom rsil w=1u l=20.545u
xunit41 n40 n41 bottom rsil w=1u l=20.545u
xunit42 n41 n42 bottom rsil w=1u l=20.545u
xunit43 n42 n43 bottom rsil w=1u l=20.545u
xunit44 n43 n44 bottom rsil w=1u l=20.545u
xunit45 n44 n45 bottom rsil w=1u l=20.545u
xunit46 n45 n46 bottom rsil w=1u l=20.545u
xunit47 n46 n47 bottom rsil w=1u l=20.545u
xunit48 n47 n48 bottom rsil w=1u l=20.545u
xunit49 n48 n49 bottom rsil w=1u l=20.545u
xunit50 n49 bottom bottom rsil w=1u l=20.545u
.ends replica_copy
