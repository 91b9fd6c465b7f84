v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -100 80 120 {}
T {@symname} -40 -125 0 0 0.3 0.3 {}
T {@name} -40 125 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vdd dir=inout}
L 7 -120 -80 -80 -80 {}
T {vdd} -75 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vss dir=inout}
L 7 -120 -60 -80 -60 {}
T {vss} -75 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=iref dir=inout}
L 7 -120 -40 -80 -40 {}
T {iref} -75 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=pwr_on dir=in}
L 7 -120 -20 -80 -20 {}
T {pwr_on} -75 -26 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vtia dir=out}
L 7 80 0 120 0 {}
T {vtia} 75 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=nb_pa dir=out}
L 7 80 20 120 20 {}
T {nb_pa} 75 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=nb_cor dir=out}
L 7 80 40 120 40 {}
T {nb_cor} 75 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=nb_ota dir=out}
L 7 80 60 120 60 {}
T {nb_ota} 75 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=vref dir=out}
L 7 80 80 120 80 {}
T {vref} 75 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=pb_shift dir=out}
L 7 80 100 120 100 {}
T {pb_shift} 75 94 0 1 0.2 0.2 {}
