v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=b}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=vss}
T {lg: gate inductor L_G of Akela-RX as a lumped model (pad side a, gate side b)} -300 -330 0 0 0.3 0.3 {}
T {The kit has no inductor model: L1 and RQ are ideal elements (devices/ind.sym, res.sym), the lumped model the specification asks for: L with the series loss R for Q = 8 at 2 GHz.} -300 -290 0 0 0.2 0.2 {}
T {lg_scale: 1 in netlist/lg_nominal.spice; corner params set it for the L_G tolerance corners. L, RQ and the spiral's capacitance all scale with it} -300 -250 0 0 0.15 0.15 {}
C {devices/ind.sym} 0 0 0 0 {name=L1 value="'20n * lg_scale'" m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l4 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 30 0 1 {name=l5 sig_type=std_logic lab=m}
T {L_G 20n: the top of the allowed range. With the smaller RF_H it holds the high range at ss_cold within 1 dB at 1.5 GHz on the TIA alone} 60 -10 0 0 0.15 0.15 {}
C {devices/res.sym} 0 200 0 0 {name=RQ value="'31.42 * lg_scale'" m=1}
C {lab_pin.sym} 0 170 0 1 {name=l6 sig_type=std_logic lab=m}
C {lab_pin.sym} 0 230 0 1 {name=l7 sig_type=std_logic lab=b}
T {RQ = 2*pi*2GHz*L/8 = 31.42: Q = 8 at 2 GHz} 60 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=CA model=cparasitic C="'22f * lg_scale'" spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l8 sig_type=std_logic lab=a}
C {lab_pin.sym} 300 30 0 1 {name=l9 sig_type=std_logic lab=vss}
T {pad-side half of the spiral substrate capacitance (estimate, ~1.1 fF/nH)} 360 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=CB model=cparasitic C="'22f * lg_scale'" spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l10 sig_type=std_logic lab=b}
C {lab_pin.sym} 300 230 0 1 {name=l11 sig_type=std_logic lab=vss}
T {gate-side half of the spiral substrate capacitance (estimate, ~1.1 fF/nH)} 360 190 0 0 0.15 0.15 {}
