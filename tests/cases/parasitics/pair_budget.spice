* Hand-written test case for vanquad.parasitics, in the form of a Magic RC extraction
.subckt pair_budget D1 D2 G1 G2 S VSS
XA D1__label4xt0 G1__label1xt0 S__label3xt0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XB D2__label5xt0 G2__label2xt0 S__label3xt1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Rw0 D1 D1__label4xt0 8.5
Rw1 D1 D1__label4xn1 0.9
Rw2 D2 D2__label5xt0 8.5
Rw3 D2 D2__label5xn1 0.9
Rw4 S S__label3xt0 2.1
Rw5 S S__label3xt1 2.1
Cw0 D1__label4xt0 S__label3xt0 10.0e-15
Cw1 D1__label4xn1 VSS 4.99e-15
Cw2 D2__label5xt0 S__label3xt1 10.0e-15
Cw3 D2__label5xn1 VSS 5.01e-15
Cw4 G1__label1xt0 VSS 2.0e-15
Cw5 G2__label2xt0 VSS 2.0e-15
.ends pair_budget
