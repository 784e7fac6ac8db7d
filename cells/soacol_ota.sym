v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vdd dir=inout}
L 7 -100 -90 -80 -90 {}
T {vdd} -75 -96 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vss dir=inout}
L 7 -100 -70 -80 -70 {}
T {vss} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=in}
L 7 -100 -50 -80 -50 {}
T {inp} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inn dir=in}
L 7 -100 -30 -80 -30 {}
T {inn} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=out dir=out}
L 7 -100 -10 -80 -10 {}
T {out} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vbn dir=in}
L 7 -100 10 -80 10 {}
T {vbn} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=fold_a dir=inout}
L 7 -100 30 -80 30 {}
T {fold_a} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=fold_b dir=inout}
L 7 -100 50 -80 50 {}
T {fold_b} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=pd dir=in}
L 7 -100 70 -80 70 {}
T {pd} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=pd_n dir=in}
L 7 -100 90 -80 90 {}
T {pd_n} -75 84 0 0 0.15 0.15 {}
T {@symname} -40 115 0 0 0.2 0.2 {}
T {@name} -40 -130 0 0 0.2 0.2 {}
