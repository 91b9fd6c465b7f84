v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ocl: Miller integrator, fast mode and reset} -200 -320 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=outp}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=fast}
C {ipin.sym} -300 0 0 0 {name=p6 lab=pwr_on}
C {ipin.sym} -300 40 0 0 {name=p7 lab=nb_ota}
C {ipin.sym} -300 80 0 0 {name=p8 lab=vref}
C {opin.sym} -300 120 0 0 {name=p9 lab=cor}
C {iopin.sym} -300 160 0 0 {name=p10 lab=cor_fb}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=MIFAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -120 0 0 {name=l1 sig_type=std_logic lab=fx}
C {lab_pin.sym} 80 -150 0 0 {name=l2 sig_type=std_logic lab=fast}
C {lab_pin.sym} 120 -180 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -150 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {MIFAP, MIFAN: fast-mode drive, first inverter} 40 -100 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -150 0 0 {name=MIFAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -180 0 0 {name=l5 sig_type=std_logic lab=fx}
C {lab_pin.sym} 500 -150 0 0 {name=l6 sig_type=std_logic lab=fast}
C {lab_pin.sym} 540 -120 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -150 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -600 0 0 {name=MGNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -570 0 0 {name=l400 sig_type=std_logic lab=gn}
C {lab_pin.sym} 80 -600 0 0 {name=l401 sig_type=std_logic lab=fx}
C {lab_pin.sym} 120 -630 0 0 {name=l402 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -600 0 0 {name=l403 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -600 0 0 {name=MGNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -630 0 0 {name=l404 sig_type=std_logic lab=gn}
C {lab_pin.sym} 500 -600 0 0 {name=l405 sig_type=std_logic lab=fx}
C {lab_pin.sym} 540 -570 0 0 {name=l406 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -600 0 0 {name=l407 sig_type=std_logic lab=vss}
T {MGNP, MGNN: gn, fast again, for MFNN and MFPN} 460 -550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -600 0 0 {name=MTDN l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -630 0 0 {name=l408 sig_type=std_logic lab=fast}
C {lab_pin.sym} 920 -600 0 0 {name=l409 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -570 0 0 {name=l410 sig_type=std_logic lab=fy}
C {lab_pin.sym} 960 -600 0 0 {name=l411 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -600 0 0 {name=MTDP l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -570 0 0 {name=l412 sig_type=std_logic lab=fy}
C {lab_pin.sym} 1340 -600 0 0 {name=l413 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -630 0 0 {name=l414 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1380 -600 0 0 {name=l415 sig_type=std_logic lab=vdd}
T {MTDN, MTDP: always on. They delay fast by about one inverter, so that gp crosses mid-rail within 2 ps of gn at tt, ss_cold and ff_cold and both halves of each TG open together} 1300 -550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -600 0 0 {name=MGPP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -570 0 0 {name=l416 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1760 -600 0 0 {name=l417 sig_type=std_logic lab=fy}
C {lab_pin.sym} 1800 -630 0 0 {name=l418 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 -600 0 0 {name=l419 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -600 0 0 {name=MGPN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -630 0 0 {name=l420 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2180 -600 0 0 {name=l421 sig_type=std_logic lab=fy}
C {lab_pin.sym} 2220 -570 0 0 {name=l422 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -600 0 0 {name=l423 sig_type=std_logic lab=vss}
T {MGPP, MGPN: gp, fast_b, for MFNP and MFPP (twice the gate width of gn's load)} 2140 -550 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1780 -150 0 0 {name=RIN w=0.5u l=229u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 -180 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1780 -120 0 0 {name=l18 sig_type=std_logic lab=vm}
T {RIN: integrator input R (normal mode), from outp: sets the <= 1 MHz high-pass with CI. The loop integrates outn - outp, so the light's offset drives cor down, where the OTA has 0.5 V of room, not up, where it has 70 mV at ss_hot} 1720 -100 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 2200 -150 0 0 {name=RIP w=0.5u l=229u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -180 0 0 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2200 -120 0 0 {name=l20 sig_type=std_logic lab=vp}
T {RIP: matched input R on the non-inverting side} 2140 -100 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 100 150 0 0 {name=RFN w=0.5u l=2.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 120 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 180 0 0 {name=l22 sig_type=std_logic lab=xn}
T {RFN: fast-mode R, switched in parallel with RIN while fast: 2.2 vs 229 squares, the integrator about 100x faster} 40 200 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 520 150 0 0 {name=RFP w=0.5u l=2.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 120 0 0 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 180 0 0 {name=l24 sig_type=std_logic lab=xp}
T {RFP: fast-mode R, non-inverting side} 460 200 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 150 0 0 {name=MFNN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 120 0 0 {name=l25 sig_type=std_logic lab=xn}
C {lab_pin.sym} 920 150 0 0 {name=l26 sig_type=std_logic lab=gn}
C {lab_pin.sym} 960 180 0 0 {name=l27 sig_type=std_logic lab=vm}
C {lab_pin.sym} 960 150 0 0 {name=l28 sig_type=std_logic lab=vss}
T {MFNN: fast TG NMOS 4u: small against RFN at ss_cold, where its ends sit near mid-rail} 880 200 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 150 0 0 {name=MFNP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 180 0 0 {name=l29 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1340 150 0 0 {name=l30 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1380 120 0 0 {name=l31 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1380 150 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {MFNP: fast TG PMOS: carries it near vdd (ss_cold)} 1300 200 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 150 0 0 {name=MFPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 120 0 0 {name=l33 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1760 150 0 0 {name=l34 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1800 180 0 0 {name=l35 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1800 150 0 0 {name=l36 sig_type=std_logic lab=vss}
T {MFPN: fast TG NMOS, as MFNN} 1720 200 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 150 0 0 {name=MFPP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 180 0 0 {name=l37 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2180 150 0 0 {name=l38 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2220 120 0 0 {name=l39 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2220 150 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {MFPP: fast TG PMOS: carries it near vdd (ss_cold)} 2140 200 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 100 450 0 0 {name=CIN model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 100 420 0 0 {name=l41 sig_type=std_logic lab=cor_fb}
C {lab_pin.sym} 100 480 0 0 {name=l42 sig_type=std_logic lab=vm}
T {CIN: integrator C, output end is the loop-break port cor_fb} 40 500 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 520 450 0 0 {name=CIP model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 520 420 0 0 {name=l43 sig_type=std_logic lab=vp}
C {lab_pin.sym} 520 480 0 0 {name=l44 sig_type=std_logic lab=vref}
T {CIP: matched C on the non-inverting side, to vref} 460 500 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 450 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 480 0 0 {name=l45 sig_type=std_logic lab=cor_fb}
C {lab_pin.sym} 920 450 0 0 {name=l46 sig_type=std_logic lab=pwr_on}
C {lab_pin.sym} 960 420 0 0 {name=l47 sig_type=std_logic lab=vm}
C {lab_pin.sym} 960 450 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {MRN: reset across CIN while asleep (nodes near vdd, so PMOS)} 880 500 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 450 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 480 0 0 {name=l49 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1340 450 0 0 {name=l50 sig_type=std_logic lab=pwr_on}
C {lab_pin.sym} 1380 420 0 0 {name=l51 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1380 450 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {MRP: reset across CIP while asleep} 1300 500 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 450 0 0 {name=MI1 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 420 0 0 {name=l53 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1760 450 0 0 {name=l54 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1800 480 0 0 {name=l55 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1800 450 0 0 {name=l56 sig_type=std_logic lab=vss}
T {MI1: OTA input, inverting side: W*L 80 um2, sigma(Vos) ~0.65 mV for the pair (Pelgrom); W/L 20, near weak inversion. The width keeps its Vgs low, so that the tail MTO keeps its current within 5 % at ss when the output common mode sits near 0.66 V} 1720 500 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 450 0 0 {name=MI2 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 420 0 0 {name=l57 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2180 450 0 0 {name=l58 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2220 480 0 0 {name=l59 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2220 450 0 0 {name=l60 sig_type=std_logic lab=vss}
T {MI2: OTA input, non-inverting side, matched} 2140 500 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 750 0 0 {name=ML1 l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 780 0 0 {name=l61 sig_type=std_logic lab=d1}
C {lab_pin.sym} 80 750 0 0 {name=l62 sig_type=std_logic lab=d1}
C {lab_pin.sym} 120 720 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 750 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {ML1: first-stage mirror diode: L 1u keeps its pole (gm/2Cgs) near 100 MHz, above the OTA's unity gain; W/L 24 keeps Vsg low so the input pair stays saturated at ss_cold} 40 800 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 750 0 0 {name=ML2 l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 780 0 0 {name=l65 sig_type=std_logic lab=o1}
C {lab_pin.sym} 500 750 0 0 {name=l66 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 720 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 750 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {ML2: first-stage mirror output} 460 800 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 750 0 0 {name=MTO l=2u w=8.11u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 720 0 0 {name=l69 sig_type=std_logic lab=tn}
C {lab_pin.sym} 920 750 0 0 {name=l70 sig_type=std_logic lab=nb_ota}
C {lab_pin.sym} 960 780 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 750 0 0 {name=l72 sig_type=std_logic lab=vss}
T {MTO: OTA tail, 1x iref at L 2u as the reference diode; 8.11u centres its ratio between ss_cold (tn 0.29 V, -4.6 %) and ff_cold (tn 0.55 V, +4.6 %)} 880 800 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 750 0 0 {name=M7 l=1u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 780 0 0 {name=l73 sig_type=std_logic lab=cor}
C {lab_pin.sym} 1340 750 0 0 {name=l74 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1380 720 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 750 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {M7: second stage: W/L 2x ML2 at 2x its current, so o1 balances at the diode level (no systematic offset); lets cor sit at vref} 1300 800 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 750 0 0 {name=M8 l=2u w=7.62u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 720 0 0 {name=l77 sig_type=std_logic lab=cor}
C {lab_pin.sym} 1760 750 0 0 {name=l78 sig_type=std_logic lab=nb_ota}
C {lab_pin.sym} 1800 780 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 750 0 0 {name=l80 sig_type=std_logic lab=vss}
T {M8: second-stage sink, ~1x iref, same L as the reference diode; 7.4u (not 7.9u as MTO) because its drain sits at cor ~0.8 V, not 0.45: equal currents keep the OTA free of systematic offset (4.6 -> 1.3 mV at ss_hot, dark)} 1720 800 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 2200 750 0 0 {name=RZ w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 720 0 0 {name=l81 sig_type=std_logic lab=cor}
C {lab_pin.sym} 2200 780 0 0 {name=l82 sig_type=std_logic lab=cz}
T {RZ: Miller nulling resistor ~2.1k (> 1/gm7 at every corner): moves the Miller zero from the right half plane (gm7/CM) to the left, near the crossover, for ~20 deg more phase (ff_cold 47 -> 77 deg)} 2140 800 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 100 1050 0 0 {name=CM model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1020 0 0 {name=l83 sig_type=std_logic lab=o1}
C {lab_pin.sym} 100 1080 0 0 {name=l84 sig_type=std_logic lab=cz}
T {CM: Miller compensation ~2.4 pF, o1 to cor: o1 becomes the dominant pole, GBW = gm1/CM ~20 MHz; splits the output pole off so the integrator's own loop (feedback CIN) has PM >= 45 deg} 40 1100 0 0 0.12 0.12 {}
