* a cascoded mirror whose reference drain D is also the gate of both sides, and a pair, extracted by Magic
.subckt mirror G1 D VSS G2 NC B F1 F2 INN INP STN
X0 VSS VSS VSS VSS sg13_hv_nmos ad=1.7p pd=10.68u as=74.558p ps=0.1961m w=7u l=1u pre_layout=0
X1 G1 D VSS VSS sg13_hv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=7u l=1u pre_layout=0
X2 G2 D VSS VSS sg13_hv_nmos ad=1.7p pd=10.68u as=0 ps=0 w=7u l=1u pre_layout=0
X3 D NC G1 VSS sg13_hv_nmos ad=2.55p pd=15.68u as=2.55p ps=15.68u w=20.5u l=1u pre_layout=0
X4 B NC G2 VSS sg13_hv_nmos ad=2.55p pd=15.68u as=2.55p ps=15.68u w=20.5u l=1u pre_layout=0
X5 F1 INN STN VSS sg13_hv_nmos ad=1.19p pd=7.68u as=1.19p ps=7.68u w=3.5u l=1u pre_layout=0
X6 F2 INP STN VSS sg13_hv_nmos ad=1.19p pd=7.68u as=1.19p ps=7.68u w=3.5u l=1u pre_layout=0
Cw0 G1 G2 7.5e-15
.ends mirror
