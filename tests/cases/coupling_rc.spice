* amp, extracted by Magic with wire resistance, cut down to two nets and a third
.subckt pairs A B VSS
X0 A__label1xt0 VSS VSS VSS sg13_hv_nmos w=1u l=1u
X1 B__label2xt0 VSS VSS VSS sg13_hv_nmos w=1u l=1u
Rw0 A A__label1xt0 12.5
Rw1 A__label1xt0 A__label1xn1 3.1
Rw2 B B__label2xt0 12.5
Rw3 n__label3xt0 n__label3xn1 4.0
Cw0 A__label1xt0 n__label3xt0 1.0e-15
Cw1 A__label1xn1 n__label3xn1 0.5e-15
Cw2 B__label2xt0 n__label3xn1 1.5e-15
Cw3 A A__label1xn1 9.0e-15
Rfloat0 net_1_2 0 1e15
.ends pairs
