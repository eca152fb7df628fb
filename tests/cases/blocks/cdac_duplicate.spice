* the same capacitor name twice
.subckt cdac p n vss
Cw0 p vss 1f
Cw1 n vss 1f
Cw0 p n 0.1f
.ends cdac
