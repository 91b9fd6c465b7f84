v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -110 80 110 {}
T {@symname} -40 -135 0 0 0.3 0.3 {}
T {@name} -40 115 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=vdd dir=inout}
L 7 -120 -90 -80 -90 {}
T {vdd} -75 -96 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=vss dir=inout}
L 7 -120 -70 -80 -70 {}
T {vss} -75 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=outp dir=in}
L 7 -120 -50 -80 -50 {}
T {outp} -75 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=outn dir=in}
L 7 -120 -30 -80 -30 {}
T {outn} -75 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=fast dir=in}
L 7 -120 -10 -80 -10 {}
T {fast} -75 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=pwr_on dir=in}
L 7 -120 10 -80 10 {}
T {pwr_on} -75 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=nb_ota dir=in}
L 7 -120 30 -80 30 {}
T {nb_ota} -75 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vref dir=in}
L 7 -120 50 -80 50 {}
T {vref} -75 44 0 0 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=cor dir=out}
L 7 80 70 120 70 {}
T {cor} 75 64 0 1 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=cor_fb dir=inout}
L 7 -120 90 -80 90 {}
T {cor_fb} -75 84 0 0 0.2 0.2 {}
