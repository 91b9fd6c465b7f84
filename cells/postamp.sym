v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -120 80 200 {}
T {@symname} -40 -145 0 0 0.3 0.3 {}
T {@name} -40 205 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=vdd dir=inout}
L 7 -120 -100 -80 -100 {}
T {vdd} -75 -106 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vss dir=inout}
L 7 -120 -80 -80 -80 {}
T {vss} -75 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=in}
L 7 -120 -60 -80 -60 {}
T {inp} -75 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=rep dir=in}
L 7 -120 -40 -80 -40 {}
T {rep} -75 -46 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
L 7 80 -20 120 -20 {}
T {outp} 75 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=outn dir=out}
L 7 80 0 120 0 {}
T {outn} 75 -6 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=cor dir=in}
L 7 -120 20 -80 20 {}
T {cor} -75 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vref dir=in}
L 7 -120 40 -80 40 {}
T {vref} -75 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=fast dir=in}
L 7 -120 60 -80 60 {}
T {fast} -75 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=nb_pa dir=in}
L 7 -120 80 -80 80 {}
T {nb_pa} -75 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=nb_cor dir=in}
L 7 -120 100 -80 100 {}
T {nb_cor} -75 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=pb_shift dir=in}
L 7 -120 120 -80 120 {}
T {pb_shift} -75 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=pwr_on dir=in}
L 7 -120 140 -80 140 {}
T {pwr_on} -75 134 0 0 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=srv_o dir=out}
L 7 80 160 120 160 {}
T {srv_o} 75 154 0 1 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=srv dir=in}
L 7 -120 180 -80 180 {}
T {srv} -75 174 0 0 0.2 0.2 {}
