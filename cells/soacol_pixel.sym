v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 100 80 100 {}
L 4 -80 -80 -80 100 {}
L 4 80 -80 80 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=inout}
L 7 -100 -60 -80 -60 {}
T {vdd} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vrst dir=inout}
L 7 -100 -40 -80 -40 {}
T {vrst} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vwell dir=inout}
L 7 -100 -20 -80 -20 {}
T {vwell} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pix dir=inout}
L 7 -100 0 -80 0 {}
T {pix} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=rst_n dir=in}
L 7 -100 20 -80 20 {}
T {rst_n} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=sel dir=in}
L 7 -100 40 -80 40 {}
T {sel} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=col dir=inout}
L 7 -100 60 -80 60 {}
T {col} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vss dir=inout}
L 7 -100 80 -80 80 {}
T {vss} -75 74 0 0 0.15 0.15 {}
T {@symname} -40 105 0 0 0.2 0.2 {}
T {@name} -40 -100 0 0 0.2 0.2 {}
