* tiny cdac with a known capacitance matrix
.subckt cdac p n vref pre0 pre0b polp0 polp0b poln0 poln0b
+ vss
Cw0 a0 b0 1.0e-15
Cw1 b0 a0 0.25f
Cw2 a0 vss 2f
Cw3 p a0 0.5f
Cw4 p vss 3.0e-15
Cw5 n vss 1e-15
Cw6 p n 0.1f
Cw7 b0 vref 0.4f
XC0 a0 b0 cap_cmim w=2u l=2u
XC1 p vss cap_cmim w=8u
+ l=8u
XC2 n vss cap_cmim w=8u l=8u
XM0 a0 pre0b vref vref sg13_lv_pmos w=0.4u l=0.13u ng=2
XM1 b0 pre0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2 ad=0.118p as=0.208p
.ends cdac
