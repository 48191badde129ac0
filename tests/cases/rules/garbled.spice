* garbled
* a device line whose finger count cannot be read

.subckt garbled VSS
XM1 D0 G0 S0 VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM2 D1 G1 S1 VSS sg13_lv_nmos w=2u l=0.13u ng=two
.ends garbled
