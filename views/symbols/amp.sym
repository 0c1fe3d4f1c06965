v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist amp"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 -40 60 {}
L 4 -40 -60 80 0 {}
L 4 -40 60 80 0 {}
L 4 -80 -20 -40 -20 {}
L 4 -80 20 -40 20 {}
L 4 80 0 120 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 40 20 40 60 {}
L 4 -35 -20 -25 -20 {}
L 4 -30 -25 -30 -15 {}
L 4 -35 20 -25 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
B 5 37.5 57.5 42.5 62.5 {name=IBIAS dir=in}
T {INP} -77.5 -32.5 0 0 0.2 0.2 {}
T {INN} -77.5 7.5 0 0 0.2 0.2 {}
T {OUT} 117.5 -12.5 0 1 0.2 0.2 {}
T {VDD} 2.5 -57.5 0 0 0.2 0.2 {}
T {VSS} 2.5 47.5 0 0 0.2 0.2 {}
T {IBIAS} 42.5 47.5 0 0 0.2 0.2 {}
T {@symname} 40 -62.5 0 0 0.25 0.25 {}
T {@name} 40 -47.5 0 0 0.25 0.25 {}
