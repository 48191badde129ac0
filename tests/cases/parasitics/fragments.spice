* Hand-written test case for vanquad.parasitics, in the form of a Magic RC extraction
.subckt fragments D1 D2 G1 G2 S VSS
XA D1__label4xt0 G1__label1xt0 S__label3xt0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XB D2__label5xt0 G2__label2xt0 S__label3xt0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XC D1__label4xt1 G1__label1xt0
+ S__label3xt0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XD D2__label5xt1 G2__label2xt0 S__label3xt0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Rw0 D1 D1__label4xn2 1.5
Rw1 D1__label4xn2 D1__label4xt0 12.0
Rw2 D1__label4xn2 D1__label4xt1 11.0
Rw3 D2 D2__label5xt0 9.0
Rw4 D2 D2__label5xt1 9.5
Rw5 S S__label3xt0 3.0
Rw6 G1 G1__label1xt0 20.0
Rw7 G2 G2__label2xt0 20.0
Cw0 D1__label4xt0 D2__label5xt0 1.0e-15
Cw1 D1__label4xt1 D2__label5xt1 1.5f
Cw2 D1__label4xn2 S__label3xt0 2.0e-15
Cw3 D1 VSS 0.5e-15
Cw4 D1__label4xt0 D1__label4xt1 3.0e-15
Cw5 D1__label4xt1 untied_substrate 0.25e-15
Cw6 S__label3xt0 D1__label4xt0 0.75e-15
Cw7 D1__label4xn2
+ G1__label1xt0 0.4e-15
Cw8 D2__label5xt0 S__label3xt0 2.0e-15
Cw9 D2__label5xt1 VSS 1.9e-15
Cw10 G1__label1xt0 VSS 2.0e-15
Cw11 G2__label2xt0 VSS 2.4e-15
Cw12 S VSS 1.0e-15
Cw13 VSS untied_substrate 4.0e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends fragments
