* Hand-written test case for vanquad.parasitics, a Gilbert cell in the form of a Magic RC extraction
* Its own internal nets sa and sb come in pieces and in lower case, and xloop_x lies inside its child XLOOP.
.subckt block RFP RFN LOP LON IFP IFN IBIAS VREF IB VDD VSS
XA sa__label3xt0 RFP tail VSS sg13_lv_nmos w=3u l=0.13u ng=1
XB sb__label4xt0 RFN tail VSS sg13_lv_nmos w=3u l=0.13u ng=1
Rw0 sa sa__label3xt0 2.0
Rw1 sa sa__n1 3.0
Rw2 sb sb__label4xt0 2.0
Rw3 sb sb__n1 3.0
Cw0 sa__label3xt0 tail 4.0e-15
Cw1 sa__n1 VSS 3.0e-15
Cw2 sa sb__n1 1.0e-15
Cw3 sa__label3xt0 sa__n1 2.0e-15
Cw4 sa__n1 xloop_x 0.5e-15
Cw5 sa IFP 1.5e-15
Cw6 sb__label4xt0 tail 4.0e-15
Cw7 sb__n1 VSS 3.0e-15
Cw8 sb IFN 1.29e-15
Cw9 sb__n1 xloop_x 0.5e-15
Cw10 IFP VSS 1.0e-15
Cw11 IFN VSS 1.21e-15
Cw12 RFP VSS 2.0e-15
Cw13 RFN VSS 2.0e-15
Cw14 LOP VSS 2.0e-15
Cw15 LON VSS 2.0e-15
.ends block
