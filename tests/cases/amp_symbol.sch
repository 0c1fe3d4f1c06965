v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -100 0 -60 {lab=VDD}
N 0 60 0 100 {lab=VSS}
N 40 60 40 100 {lab=IBIAS}
N 40 100 80 100 {lab=IBIAS}
C {amp.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -100 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 100 0 1 {name=p2 lab=VSS}
C {ipin.sym} -80 -20 0 0 {name=p3 lab=INP}
C {ipin.sym} -80 20 0 0 {name=p4 lab=INN}
C {opin.sym} 120 0 0 0 {name=p5 lab=OUT}
C {ipin.sym} 80 100 0 1 {name=p6 lab=IBIAS}
