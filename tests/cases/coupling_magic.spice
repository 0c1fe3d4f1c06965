* pairs, extracted by Magic
.subckt pairs OUT VSS A B
X0 VSS VSS cap_cmim l=10u w=10u
X1 m1 OUT cap_cmim l=10u w=10u
X2 m2 OUT cap_cmim l=10u w=10u
X3 m1 x1_mid VSS rppd l=2.5u w=1u b=0
X4 A x1_mid VSS rppd l=2.5u w=1u b=0
X5 m2 x2_mid VSS rppd l=2.5u w=1u b=0
X6 B x2_mid VSS rppd l=2.5u w=1u b=0
Cw0 A B 9.138e-17
Cw1 A m2 2.27602e-15
Cw2 B m1 2.25609e-15
Cw3 OUT VSS 1.73214e-14
Cw4 OUT m1 7.23803e-15
Cw5 OUT m2 7.88761e-15
Cw6 VSS m1 1.34333e-14
Cw7 VSS m2 1.00692e-14
Cw8 m1 x1_mid 2.0e-15
Cw9 m2 x2_mid 2.1e-15
Cw10 m1 untied_substrate 3.0e-17
Cw11 m2 untied_substrate
+ 3.1e-17
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends pairs
