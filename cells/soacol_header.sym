v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -30 70 -30 {}
L 4 -70 30 70 30 {}
L 4 -70 -30 -70 30 {}
L 4 70 -30 70 30 {}
L 7 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=vdd dir=inout}
T {vdd} -65 -16 0 0 0.15 0.15 {}
L 7 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=vddc dir=inout}
T {vddc} 65 -16 0 1 0.15 0.15 {}
L 7 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=pd dir=in}
T {pd} -65 4 0 0 0.15 0.15 {}
T {@symname} -70 -60 0 0 0.25 0.25 {}
T {@name} -70 35 0 0 0.2 0.2 {}
