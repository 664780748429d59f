v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 120 -80 120 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
T {VDD} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
T {VSS} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=in}
T {EN} -75 35 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ENB dir=in}
T {ENB} -75 55 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=pg dir=in}
T {pg} -75 75 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=pc dir=out}
T {pc} 75 -5 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=na dir=out}
T {na} 75 15 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=nb dir=out}
T {nb} 75 35 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=nq dir=out}
T {nq} 75 55 0 1 0.15 0.15 {}
T {@symname} -40 125 0 0 0.25 0.25 {}
T {@name} -40 -45 0 0 0.2 0.2 {}
T {PTAT core: Q1 20 x Nx1, Q2 20 x Nx4, 5:1 cascode mirror (R in tp_core)} -80 150 0 0 0.12 0.12 {}
