v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vdd dir=inout}
L 7 -100 -70 -80 -70 {}
T {vdd} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=iref dir=inout}
L 7 -100 -50 -80 -50 {}
T {iref} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vbn dir=inout}
L 7 -100 -30 -80 -30 {}
T {vbn} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vrst dir=inout}
L 7 -100 -10 -80 -10 {}
T {vrst} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=pd dir=in}
L 7 -100 10 -80 10 {}
T {pd} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=pd_n dir=in}
L 7 -100 30 -80 30 {}
T {pd_n} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=col dir=inout}
L 7 -100 50 -80 50 {}
T {col} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vss dir=inout}
L 7 -100 70 -80 70 {}
T {vss} -75 64 0 0 0.15 0.15 {}
T {@symname} -40 95 0 0 0.2 0.2 {}
T {@name} -40 -110 0 0 0.2 0.2 {}
