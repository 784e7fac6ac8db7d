v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vdd dir=inout}
L 7 -100 -50 -80 -50 {}
T {vdd} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=pix dir=inout}
L 7 -100 -30 -80 -30 {}
T {pix} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=rst_n dir=in}
L 7 -100 -10 -80 -10 {}
T {rst_n} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=sel dir=in}
L 7 -100 10 -80 10 {}
T {sel} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=col dir=inout}
L 7 -100 30 -80 30 {}
T {col} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vss dir=inout}
L 7 -100 50 -80 50 {}
T {vss} -75 44 0 0 0.15 0.15 {}
T {@symname} -40 75 0 0 0.2 0.2 {}
T {@name} -40 -90 0 0 0.2 0.2 {}
