v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=g}
C {iopin.sym} -400 -540 0 0 {name=p12 lab=gi}
C {opin.sym} -400 -520 0 0 {name=p3 lab=tia_o}
C {opin.sym} -400 -440 0 0 {name=p5 lab=rep_o}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=rep_fb}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=rep_g}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vtia}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=hi}
T {tia_core: inverter shunt-feedback TIA core of Akela-RX, with its replica, range switch and damping across L_G} -400 -720 0 0 0.3 0.3 {}
T {Ports in order: in g gi tia_o rep_o rep_fb rep_g vtia vdd vss hi. R_F closes on tia_o inside the cell. g is L_G's far end, where the damping branches end; gi is the inverters' gates. Both are joined at the top level, as are the replica's rep_fb and rep_g, so that the stability bench can open each loop where every path of it passes. hi = 1: high range (RF_H alone); hi = 0: low range (RF_H || RF_L + R_TG), low-range damping on.} -400 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l11 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} -20 -300 0 0 {name=l12 sig_type=std_logic lab=gi}
C {lab_pin.sym} 20 -330 0 1 {name=l13 sig_type=std_logic lab=vtia}
C {lab_pin.sym} 20 -300 0 1 {name=l14 sig_type=std_logic lab=vtia}
T {Wp 20u ng=8: PMOS of the unit, 2x Wn so the trip point sits near mid-rail and both halves add Gm} 70 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l15 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} -20 -100 0 0 {name=l16 sig_type=std_logic lab=gi}
C {lab_pin.sym} 20 -70 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l18 sig_type=std_logic lab=vss}
T {Wn 10u ng=4 (2.5u fingers): unit 1 of 7 of the main inverter; N=7 gives Gm = 9.45 mS at ss_cold (>= 7 mS)} 70 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -300 0 0 {name=MP2 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -270 0 1 {name=l19 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 240 -300 0 0 {name=l20 sig_type=std_logic lab=gi}
C {lab_pin.sym} 280 -330 0 1 {name=l21 sig_type=std_logic lab=vtia}
C {lab_pin.sym} 280 -300 0 1 {name=l22 sig_type=std_logic lab=vtia}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -100 0 0 {name=MN2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -130 0 1 {name=l23 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 240 -100 0 0 {name=l24 sig_type=std_logic lab=gi}
C {lab_pin.sym} 280 -70 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -100 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -300 0 0 {name=MP3 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -270 0 1 {name=l27 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 500 -300 0 0 {name=l28 sig_type=std_logic lab=gi}
C {lab_pin.sym} 540 -330 0 1 {name=l29 sig_type=std_logic lab=vtia}
C {lab_pin.sym} 540 -300 0 1 {name=l30 sig_type=std_logic lab=vtia}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -100 0 0 {name=MN3 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -130 0 1 {name=l31 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 500 -100 0 0 {name=l32 sig_type=std_logic lab=gi}
C {lab_pin.sym} 540 -70 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -100 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -300 0 0 {name=MP4 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -270 0 1 {name=l35 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 760 -300 0 0 {name=l36 sig_type=std_logic lab=gi}
C {lab_pin.sym} 800 -330 0 1 {name=l37 sig_type=std_logic lab=vtia}
C {lab_pin.sym} 800 -300 0 1 {name=l38 sig_type=std_logic lab=vtia}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -100 0 0 {name=MN4 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l39 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 760 -100 0 0 {name=l40 sig_type=std_logic lab=gi}
C {lab_pin.sym} 800 -70 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -100 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=MP5 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -270 0 1 {name=l43 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 1020 -300 0 0 {name=l44 sig_type=std_logic lab=gi}
C {lab_pin.sym} 1060 -330 0 1 {name=l45 sig_type=std_logic lab=vtia}
C {lab_pin.sym} 1060 -300 0 1 {name=l46 sig_type=std_logic lab=vtia}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 0 {name=MN5 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=l47 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 1020 -100 0 0 {name=l48 sig_type=std_logic lab=gi}
C {lab_pin.sym} 1060 -70 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -100 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MP6 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 1 {name=l51 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 1280 -300 0 0 {name=l52 sig_type=std_logic lab=gi}
C {lab_pin.sym} 1320 -330 0 1 {name=l53 sig_type=std_logic lab=vtia}
C {lab_pin.sym} 1320 -300 0 1 {name=l54 sig_type=std_logic lab=vtia}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=MN6 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l55 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 1280 -100 0 0 {name=l56 sig_type=std_logic lab=gi}
C {lab_pin.sym} 1320 -70 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -100 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -300 0 0 {name=MP7 l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -270 0 1 {name=l59 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 1540 -300 0 0 {name=l60 sig_type=std_logic lab=gi}
C {lab_pin.sym} 1580 -330 0 1 {name=l61 sig_type=std_logic lab=vtia}
C {lab_pin.sym} 1580 -300 0 1 {name=l62 sig_type=std_logic lab=vtia}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -100 0 0 {name=MN7 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -130 0 1 {name=l63 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 1540 -100 0 0 {name=l64 sig_type=std_logic lab=gi}
C {lab_pin.sym} 1580 -70 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -100 0 1 {name=l66 sig_type=std_logic lab=vss}
T {Main inverter: 7 units, each Wn 10u (ng=4) / Wp 20u (ng=8), L 0.13u, gates at g, drains at tia_o, PMOS on vtia. One instance per unit, no m=, so each unit draws its own mismatch.} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=RFH w=2u l=6.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 120 0 1 {name=l67 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 0 180 0 1 {name=l68 sig_type=std_logic lab=in}
T {RF_H 6.4u x 2u (~860 Ohm): high-range feedback, about 57.9 dBOhm at tt. Lower than the gain alone would ask: at ss_cold the loop gain near 1.5 GHz is small, and a larger R_F leaves the response on a flat shelf near -3 dB that L_G's tolerance moves by hundreds of MHz. The post-amplifier's loads make up the gain.} 60 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MTGN l=0.13u w=45u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l69 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 280 150 0 0 {name=l70 sig_type=std_logic lab=hib}
C {lab_pin.sym} 320 180 0 1 {name=l71 sig_type=std_logic lab=nl}
C {lab_pin.sym} 320 150 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 350 0 0 {name=MTGP l=0.13u w=80u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 380 0 1 {name=l73 sig_type=std_logic lab=tia_o}
C {lab_pin.sym} 280 350 0 0 {name=l74 sig_type=std_logic lab=hil}
C {lab_pin.sym} 320 320 0 1 {name=l75 sig_type=std_logic lab=nl}
C {lab_pin.sym} 320 350 0 1 {name=l76 sig_type=std_logic lab=nl}
T {Range TG 45u/80u (2.5u fingers) at the tia_o end, on when hi = 0. At ss_cold both ends sit near the trip point and the PMOS carries most of the current, so it is the wider half. Its far side (nl) loads in through RF_L, so it is no wider than the step at ss_cold needs.} 420 90 0 0 0.15 0.15 {}
T {MTGP bulk tied to its own source node nl (own n-well): removes about 0.5 V of reverse body bias, so R_TG at ss_cold is about half that of a PMOS with its bulk at vdd.} 420 110 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 550 0 0 {name=RFL w=2u l=2.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 520 0 1 {name=l79 sig_type=std_logic lab=nl}
C {lab_pin.sym} 0 580 0 1 {name=l80 sig_type=std_logic lab=in}
T {RF_L 2.25u x 2u (~320 Ohm): with R_TG sets the step, 8.8 dB at ss_cold and 11.0 dB at ff_cold through the whole receiver} 60 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=MDP l=0.13u w=140u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1080 0 1 {name=l85 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 1050 0 0 {name=l86 sig_type=std_logic lab=hil}
C {lab_pin.sym} 20 1020 0 1 {name=l87 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 1050 0 1 {name=l88 sig_type=std_logic lab=nd}
T {Low-range damping 140u PMOS across L_G, on when hi = 0, bulk on nd (own n-well) so that it still conducts at ss_cold. PMOS alone: an NMOS here put its drain junction on in, to substrate, while the PMOS junction at in faces its own well, that is g through RDL.} 120 790 0 0 0.15 0.15 {}
T {Together with CFL it holds the low-range peaking to about 1.6 dB at ss_cold and 0.2 dB at tt on the TIA alone; L_G = 20 nH rings 10 dB in the low range without them.} 120 810 0 0 0.15 0.15 {}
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
C {lab_pin.sym} 20 1550 0 1 {name=l100 sig_type=std_logic lab=nd2}
T {Always-on damping TG 20u/14u, NMOS gate at vdd, PMOS gate at vss with its bulk on nd2 (own n-well). With RDH it damps L_G in both ranges, strongly at tt and ff_cold where Gm and ringing are high, weakly at ss_cold where the high range needs the L_G pair.} 120 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 1350 0 0 {name=RDH w=1u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1320 0 1 {name=l101 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 300 1380 0 1 {name=l102 sig_type=std_logic lab=g}
T {RDH 0.5u x 1u (~200 Ohm): sets the floor of the always-on damping at ff_cold} 360 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1850 0 0 {name=MIP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1880 0 1 {name=l103 sig_type=std_logic lab=hib}
C {lab_pin.sym} -20 1850 0 0 {name=l104 sig_type=std_logic lab=hif}
C {lab_pin.sym} 20 1820 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1850 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2050 0 0 {name=MIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2020 0 1 {name=l107 sig_type=std_logic lab=hib}
C {lab_pin.sym} -20 2050 0 0 {name=l108 sig_type=std_logic lab=hif}
C {lab_pin.sym} 20 2080 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2050 0 1 {name=l110 sig_type=std_logic lab=vss}
T {Local range drivers on the receiver's own supply: hib (2u/4u) drives MTGN, hil (4u/8u) drives MTGP and MDP. The pin then sees only these gates, and its driver's noise no longer reaches in and g through the switches' overlap capacitance. RHI and CHI low-pass the static pin near 150 MHz, because the two inverters alone left about -41 dB from the pin to the output near 2 to 3 GHz at the slow corners. MCLN, MCLP, MCBN and MCBP hold hil and hib at AC ground in either range (the one whose channel is inverted): the off switches' overlap capacitance runs from in and tia_o to these gates, and through a driver's on-resistance alone it bridged R_F and cost 0.6 dB at 1.5 GHz at ss_cold.} 120 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 150 0 0 {name=MRP l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 180 0 1 {name=l111 sig_type=std_logic lab=rep_o}
C {lab_pin.sym} 1980 150 0 0 {name=l112 sig_type=std_logic lab=rep_g}
C {lab_pin.sym} 2020 120 0 1 {name=l113 sig_type=std_logic lab=vtia}
C {lab_pin.sym} 2020 150 0 1 {name=l114 sig_type=std_logic lab=vtia}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 350 0 0 {name=MRN l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 320 0 1 {name=l115 sig_type=std_logic lab=rep_o}
C {lab_pin.sym} 1980 350 0 0 {name=l116 sig_type=std_logic lab=rep_g}
C {lab_pin.sym} 2020 380 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 350 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2300 250 0 0 {name=RR w=1u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 220 0 1 {name=l119 sig_type=std_logic lab=rep_o}
C {lab_pin.sym} 2300 280 0 1 {name=l120 sig_type=std_logic lab=rep_fb}
T {RR 7u x 1u (~1.88 kOhm): replica feedback; sets only DC and stability (its output is RC-filtered)} 2360 240 0 0 0.15 0.15 {}
T {Replica: ONE unit (same Wn 10u / Wp 20u, on vtia), self-biased through RR: rep_o sits at the trip point of the main inverter and tracks it.} 2000 70 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 550 0 0 {name=CFL model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 520 0 0 {name=l200 sig_type=std_logic lab=in}
C {lab_pin.sym} 600 580 0 0 {name=l201 sig_type=std_logic lab=nl}
T {CFL 10u x 10u (~150 fF) across RF_L: a feedback zero in the low range that cuts its peaking at tt and ff_cold from 5 to 9 dB to under 1 dB. In the high range nl already loads in through RF_L, so it costs the high range little.} 660 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1850 0 0 {name=MILP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1880 0 1 {name=l121 sig_type=std_logic lab=hil}
C {lab_pin.sym} 280 1850 0 0 {name=l122 sig_type=std_logic lab=hib}
C {lab_pin.sym} 320 1820 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1850 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2050 0 0 {name=MILN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2020 0 1 {name=l125 sig_type=std_logic lab=hil}
C {lab_pin.sym} 280 2050 0 0 {name=l126 sig_type=std_logic lab=hib}
C {lab_pin.sym} 320 2080 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2050 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 1850 0 0 {name=RHI w=0.5u l=19.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1820 0 1 {name=l129 sig_type=std_logic lab=hi}
C {lab_pin.sym} 600 1880 0 1 {name=l130 sig_type=std_logic lab=hif}
C {sg13g2_pr/cap_cmim.sym} 600 2050 0 0 {name=CHI model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2020 0 0 {name=l131 sig_type=std_logic lab=hif}
C {lab_pin.sym} 600 2080 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1850 0 0 {name=MCLN l=5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1820 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1850 0 0 {name=l134 sig_type=std_logic lab=hil}
C {lab_pin.sym} 920 1880 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1850 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2050 0 0 {name=MCLP l=5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2020 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 2050 0 0 {name=l138 sig_type=std_logic lab=hil}
C {lab_pin.sym} 920 2080 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2050 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1850 0 0 {name=MCBN l=5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1820 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1850 0 0 {name=l142 sig_type=std_logic lab=hib}
C {lab_pin.sym} 1220 1880 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1850 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2050 0 0 {name=MCBP l=5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2020 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 2050 0 0 {name=l146 sig_type=std_logic lab=hib}
C {lab_pin.sym} 1220 2080 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2050 0 1 {name=l148 sig_type=std_logic lab=vdd}
