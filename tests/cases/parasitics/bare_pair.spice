* Hand-written test case for vanquad.parasitics, in the form of a Magic RC extraction
.subckt bare_pair D1 D2 G1 G2 S VSS
Cw0 G1__label1xt0 VSS 2.0e-15
Cw1 S__label3xt0 VSS 1.0e-15
.ends bare_pair
