v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vdd dir=inout}
L 7 -100 -100 -80 -100 {}
T {vdd} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vss dir=inout}
L 7 -100 -80 -80 -80 {}
T {vss} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vbn dir=in}
L 7 -100 -60 -80 -60 {}
T {vbn} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=pd_n dir=in}
L 7 -100 -40 -80 -40 {}
T {pd_n} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=trim0 dir=in}
L 7 -100 -20 -80 -20 {}
T {trim0} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim1 dir=in}
L 7 -100 0 -80 0 {}
T {trim1} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=trim2 dir=in}
L 7 -100 20 -80 20 {}
T {trim2} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=trim3 dir=in}
L 7 -100 40 -80 40 {}
T {trim3} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=trim4 dir=in}
L 7 -100 60 -80 60 {}
T {trim4} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=trim_a dir=out}
L 7 -100 80 -80 80 {}
T {trim_a} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=trim_b dir=out}
L 7 -100 100 -80 100 {}
T {trim_b} -75 94 0 0 0.15 0.15 {}
T {@symname} -40 125 0 0 0.2 0.2 {}
T {@name} -40 -140 0 0 0.2 0.2 {}
