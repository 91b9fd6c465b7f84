v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=g}
C {opin.sym} -400 -520 0 0 {name=p3 lab=tia_o}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=fb}
C {opin.sym} -400 -440 0 0 {name=p5 lab=rep_o}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=rep_fb}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vtia}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=hi}
T {tia_core: inverter shunt-feedback TIA core of Akela-RX, with its replica, range switch and damping across L_G} -400 -720 0 0 0.3 0.3 {}
T {Ports in order: in g tia_o fb rep_o rep_fb vtia vdd vss hi. hi = 1: high range (RF_H alone); hi = 0: low range (RF_H || RF_L + R_TG), low-range damping on.} -400 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l11 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} -20 -300 0 0 {name=l12 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 -330 0 1 {name=l13 sig_type=std_logic lab=vtia}
C {lab_pin.sym} 20 -300 0 1 {name=l14 sig_type=std_logic lab=vtia}
T {Wp 20u ng=8: PMOS of the unit, 2x Wn so the trip point sits near mid-rail and both halves add Gm} 70 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l15 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} -20 -100 0 0 {name=l16 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 -70 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l18 sig_type=std_logic lab=vss}
T {Wn 10u ng=4 (2.5u fingers): unit 1 of 7 of the main inverter; N=7 gives Gm = 9.45 mS at ss_cold (>= 7 mS)} 70 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -300 0 0 {name=MP2 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -270 0 1 {name=l19 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 240 -300 0 0 {name=l20 sig_type=std_logic lab=g}
C {lab_pin.sym} 280 -330 0 1 {name=l21 sig_type=std_logic lab=vtia}
C {lab_pin.sym} 280 -300 0 1 {name=l22 sig_type=std_logic lab=vtia}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -100 0 0 {name=MN2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -130 0 1 {name=l23 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 240 -100 0 0 {name=l24 sig_type=std_logic lab=g}
C {lab_pin.sym} 280 -70 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -100 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -300 0 0 {name=MP3 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -270 0 1 {name=l27 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 500 -300 0 0 {name=l28 sig_type=std_logic lab=g}
C {lab_pin.sym} 540 -330 0 1 {name=l29 sig_type=std_logic lab=vtia}
C {lab_pin.sym} 540 -300 0 1 {name=l30 sig_type=std_logic lab=vtia}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -100 0 0 {name=MN3 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -130 0 1 {name=l31 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 500 -100 0 0 {name=l32 sig_type=std_logic lab=g}
C {lab_pin.sym} 540 -70 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -100 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -300 0 0 {name=MP4 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -270 0 1 {name=l35 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 760 -300 0 0 {name=l36 sig_type=std_logic lab=g}
C {lab_pin.sym} 800 -330 0 1 {name=l37 sig_type=std_logic lab=vtia}
C {lab_pin.sym} 800 -300 0 1 {name=l38 sig_type=std_logic lab=vtia}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -100 0 0 {name=MN4 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l39 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 760 -100 0 0 {name=l40 sig_type=std_logic lab=g}
C {lab_pin.sym} 800 -70 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -100 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=MP5 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -270 0 1 {name=l43 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 1020 -300 0 0 {name=l44 sig_type=std_logic lab=g}
C {lab_pin.sym} 1060 -330 0 1 {name=l45 sig_type=std_logic lab=vtia}
C {lab_pin.sym} 1060 -300 0 1 {name=l46 sig_type=std_logic lab=vtia}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 0 {name=MN5 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=l47 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 1020 -100 0 0 {name=l48 sig_type=std_logic lab=g}
C {lab_pin.sym} 1060 -70 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -100 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MP6 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 1 {name=l51 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 1280 -300 0 0 {name=l52 sig_type=std_logic lab=g}
C {lab_pin.sym} 1320 -330 0 1 {name=l53 sig_type=std_logic lab=vtia}
C {lab_pin.sym} 1320 -300 0 1 {name=l54 sig_type=std_logic lab=vtia}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=MN6 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l55 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 1280 -100 0 0 {name=l56 sig_type=std_logic lab=g}
C {lab_pin.sym} 1320 -70 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -100 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -300 0 0 {name=MP7 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -270 0 1 {name=l59 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 1540 -300 0 0 {name=l60 sig_type=std_logic lab=g}
C {lab_pin.sym} 1580 -330 0 1 {name=l61 sig_type=std_logic lab=vtia}
C {lab_pin.sym} 1580 -300 0 1 {name=l62 sig_type=std_logic lab=vtia}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -100 0 0 {name=MN7 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -130 0 1 {name=l63 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 1540 -100 0 0 {name=l64 sig_type=std_logic lab=g}
C {lab_pin.sym} 1580 -70 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -100 0 1 {name=l66 sig_type=std_logic lab=vss}
T {Main inverter: 7 units, each Wn 10u (ng=4) / Wp 20u (ng=8), L 0.13u, gates at g, drains at tia_o, PMOS on vtia. One instance per unit, no m=, so each unit draws its own mismatch.} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=RFH w=2u l=7.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 120 0 1 {name=l67 sig_type=std_logic lab=fb}
C {lab_pin.sym} 0 180 0 1 {name=l68 sig_type=std_logic lab=in}
T {RF_H 7.3u x 2u (~980 Ohm): high-range feedback; sets the midband gain (about 59 dBOhm at tt) and ~160 nA rms of the noise (4kT/R over 1.5 GHz)} 60 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MTGN l=0.13u w=60u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l69 sig_type=std_logic lab=fb}
C {lab_pin.sym} 280 150 0 0 {name=l70 sig_type=std_logic lab=hib}
C {lab_pin.sym} 320 180 0 1 {name=l71 sig_type=std_logic lab=nl}
C {lab_pin.sym} 320 150 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 350 0 0 {name=MTGP l=0.13u w=60u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 380 0 1 {name=l73 sig_type=std_logic lab=fb}
C {lab_pin.sym} 280 350 0 0 {name=l74 sig_type=std_logic lab=hi}
C {lab_pin.sym} 320 320 0 1 {name=l75 sig_type=std_logic lab=nl}
C {lab_pin.sym} 320 350 0 1 {name=l76 sig_type=std_logic lab=nl}
T {Range TG 60u/60u (2.5u fingers), at the fb end, on when hi = 0. R_TG is part of RF_L + R_TG; wide enough that R_TG stays a small part of it at ss_cold (the step holds 8.5 to 11.5 dB), no wider: its off capacitance loads tia_o and, through RF_L, in.} 420 90 0 0 0.15 0.15 {}
T {MTGP bulk tied to its own source node nl (own n-well): removes about 0.5 V of reverse body bias, so R_TG at ss_cold is about half that of a PMOS with its bulk at vdd.} 420 110 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 550 0 0 {name=RFL w=2u l=2.55u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 520 0 1 {name=l79 sig_type=std_logic lab=nl}
C {lab_pin.sym} 0 580 0 1 {name=l80 sig_type=std_logic lab=in}
T {RF_L 2.55u x 2u (~365 Ohm): RF_H || (RF_L + R_TG) gives the range step: 10.9 dB at tt, 8.6 dB at ss_cold} 60 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MDN l=0.13u w=100u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l81 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 850 0 0 {name=l82 sig_type=std_logic lab=hib}
C {lab_pin.sym} 20 880 0 1 {name=l83 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 850 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=MDP l=0.13u w=130u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1080 0 1 {name=l85 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 1050 0 0 {name=l86 sig_type=std_logic lab=hi}
C {lab_pin.sym} 20 1020 0 1 {name=l87 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 1050 0 1 {name=l88 sig_type=std_logic lab=nd}
T {Low-range damping TG 100u/130u across L_G, on when hi = 0: with RDL and the always-on branch, 76 Ohm across L_G at tt and 54 Ohm at ff_cold (<= 150 Ohm), 249 Ohm at ss_cold; the low range rings 7 dB without it. MDP bulk on nd (own n-well) so it still damps at ss_cold.} 120 790 0 0 0.15 0.15 {}
T {No wider: off, in the high range, it adds about 0.9 fF per um at in, and in sets the input pole at ss_cold.} 120 810 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 850 0 0 {name=RDL w=4u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 820 0 1 {name=l91 sig_type=std_logic lab=nd}
C {lab_pin.sym} 300 880 0 1 {name=l92 sig_type=std_logic lab=g}
T {RDL 0.5u x 4u (~50 Ohm): fixed part of the low-range damping, a floor when the TG is strong (ff_cold)} 360 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=MDHN l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1320 0 1 {name=l93 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 1350 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1380 0 1 {name=l95 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 20 1350 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1550 0 0 {name=MDHP l=0.13u w=14u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1580 0 1 {name=l97 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 1550 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1520 0 1 {name=l99 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 20 1550 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {Always-on damping TG 20u/14u (bulks at the rails): with RDH it puts 532 Ohm across L_G at tt, 319 Ohm at ff_cold and 3.1 kOhm at ss_cold, so it damps L_G where Gm and ringing are high (tt, ff_cold: 10 to 18 dB of peaking without it) and leaves ss_cold nearly undamped. N 20u > P 14u: the NMOS has the larger ss_cold/ff_cold ratio per um.} 120 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 1350 0 0 {name=RDH w=1u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1320 0 1 {name=l101 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 300 1380 0 1 {name=l102 sig_type=std_logic lab=g}
T {RDH 0.5u x 1u (~200 Ohm): sets the floor of the always-on damping at ff_cold} 360 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1850 0 0 {name=MIP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1880 0 1 {name=l103 sig_type=std_logic lab=hib}
C {lab_pin.sym} -20 1850 0 0 {name=l104 sig_type=std_logic lab=hi}
C {lab_pin.sym} 20 1820 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1850 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2050 0 0 {name=MIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2020 0 1 {name=l107 sig_type=std_logic lab=hib}
C {lab_pin.sym} -20 2050 0 0 {name=l108 sig_type=std_logic lab=hi}
C {lab_pin.sym} 20 2080 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2050 0 1 {name=l110 sig_type=std_logic lab=vss}
T {hi_b inverter 2u/4u from vdd/vss: the TG gates swing rail to rail; static, so small} 120 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 150 0 0 {name=MRP l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 180 0 1 {name=l111 sig_type=std_logic lab=rep_o}
C {lab_pin.sym} 1980 150 0 0 {name=l112 sig_type=std_logic lab=rg}
C {lab_pin.sym} 2020 120 0 1 {name=l113 sig_type=std_logic lab=vtia}
C {lab_pin.sym} 2020 150 0 1 {name=l114 sig_type=std_logic lab=vtia}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 350 0 0 {name=MRN l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 320 0 1 {name=l115 sig_type=std_logic lab=rep_o}
C {lab_pin.sym} 1980 350 0 0 {name=l116 sig_type=std_logic lab=rg}
C {lab_pin.sym} 2020 380 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 350 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2300 250 0 0 {name=RR w=1u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 220 0 1 {name=l119 sig_type=std_logic lab=rep_fb}
C {lab_pin.sym} 2300 280 0 1 {name=l120 sig_type=std_logic lab=rg}
T {RR 7u x 1u (~1.88 kOhm): replica feedback; sets only DC and stability (its output is RC-filtered)} 2360 240 0 0 0.15 0.15 {}
T {Replica: ONE unit (same Wn 10u / Wp 20u, on vtia), self-biased through RR: rep_o sits at the trip point of the main inverter and tracks it.} 2000 70 0 0 0.15 0.15 {}
