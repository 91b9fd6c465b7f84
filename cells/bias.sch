v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -200 -320 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=iref}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=pwr_on}
C {opin.sym} -300 -40 0 0 {name=p5 lab=vtia}
C {opin.sym} -300 0 0 0 {name=p6 lab=nb_pa}
C {opin.sym} -300 40 0 0 {name=p7 lab=nb_cor}
C {opin.sym} -300 80 0 0 {name=p8 lab=nb_ota}
C {opin.sym} -300 120 0 0 {name=p9 lab=vref}
C {opin.sym} -300 160 0 0 {name=p10 lab=pb_shift}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=MIPOP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -120 0 0 {name=l1 sig_type=std_logic lab=pob}
C {lab_pin.sym} 80 -150 0 0 {name=l2 sig_type=std_logic lab=pwr_on}
C {lab_pin.sym} 120 -180 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -150 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {MIPOP: pwr_on_b for the header and clamps} 40 -100 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -150 0 0 {name=MIPON l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -180 0 0 {name=l5 sig_type=std_logic lab=pob}
C {lab_pin.sym} 500 -150 0 0 {name=l6 sig_type=std_logic lab=pwr_on}
C {lab_pin.sym} 540 -120 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -150 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -150 0 0 {name=MREF l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -180 0 0 {name=l9 sig_type=std_logic lab=nref}
C {lab_pin.sym} 920 -150 0 0 {name=l10 sig_type=std_logic lab=nref}
C {lab_pin.sym} 960 -120 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -150 0 0 {name=l12 sig_type=std_logic lab=vss}
T {MREF: reference diode, 50 uA} 880 -100 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -150 0 0 {name=MCREF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -180 0 0 {name=l13 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1340 -150 0 0 {name=l14 sig_type=std_logic lab=pob}
C {lab_pin.sym} 1380 -120 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -150 0 0 {name=l16 sig_type=std_logic lab=vss}
T {MCREF: the reference line to vss while asleep} 1300 -100 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1780 -150 0 0 {name=RCOR w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 -180 0 0 {name=l17 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1780 -120 0 0 {name=l18 sig_type=std_logic lab=nb_cor}
T {RCOR: no DC current; isolates the 1.5 pF line} 1720 -100 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -150 0 0 {name=MCCOR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -180 0 0 {name=l19 sig_type=std_logic lab=nb_cor}
C {lab_pin.sym} 2180 -150 0 0 {name=l20 sig_type=std_logic lab=pob}
C {lab_pin.sym} 2220 -120 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -150 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 100 150 0 0 {name=ROTA w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 120 0 0 {name=l23 sig_type=std_logic lab=nref}
C {lab_pin.sym} 100 180 0 0 {name=l24 sig_type=std_logic lab=nb_ota}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 150 0 0 {name=MCOTA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 120 0 0 {name=l25 sig_type=std_logic lab=nb_ota}
C {lab_pin.sym} 500 150 0 0 {name=l26 sig_type=std_logic lab=pob}
C {lab_pin.sym} 540 180 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 150 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 150 0 0 {name=MVS l=2u w=15.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 120 0 0 {name=l29 sig_type=std_logic lab=pb_shift}
C {lab_pin.sym} 920 150 0 0 {name=l30 sig_type=std_logic lab=nb_ota}
C {lab_pin.sym} 960 180 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 150 0 0 {name=l32 sig_type=std_logic lab=vss}
T {MVS: 100 uA sink; 15.8u centres the ratio over corners} 880 200 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 150 0 0 {name=MVP l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 180 0 0 {name=l33 sig_type=std_logic lab=pb_shift}
C {lab_pin.sym} 1340 150 0 0 {name=l34 sig_type=std_logic lab=pb_shift}
C {lab_pin.sym} 1380 120 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 150 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {MVP: PMOS diode for every PMOS source} 1300 200 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 150 0 0 {name=MVQ l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 180 0 0 {name=l37 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1760 150 0 0 {name=l38 sig_type=std_logic lab=pb_shift}
C {lab_pin.sym} 1800 120 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 150 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 150 0 0 {name=MVD l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 120 0 0 {name=l41 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2180 150 0 0 {name=l42 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2220 180 0 0 {name=l43 sig_type=std_logic lab=ve}
C {lab_pin.sym} 2220 150 0 0 {name=l44 sig_type=std_logic lab=vss}
T {MVD: vref diode, tracks NMOS Vth} 2140 200 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 450 0 0 {name=MVE l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 420 0 0 {name=l45 sig_type=std_logic lab=ve}
C {lab_pin.sym} 80 450 0 0 {name=l46 sig_type=std_logic lab=pwr_on}
C {lab_pin.sym} 120 480 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 450 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 450 0 0 {name=MVU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 480 0 0 {name=l49 sig_type=std_logic lab=vref}
C {lab_pin.sym} 500 450 0 0 {name=l50 sig_type=std_logic lab=pwr_on}
C {lab_pin.sym} 540 420 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 450 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {MVU: vref to vdd while asleep} 460 500 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 450 0 0 {name=MVU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 480 0 0 {name=l53 sig_type=std_logic lab=pb_shift}
C {lab_pin.sym} 920 450 0 0 {name=l54 sig_type=std_logic lab=pwr_on}
C {lab_pin.sym} 960 420 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 450 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {MVU2: PMOS sources off while asleep} 880 500 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 450 0 0 {name=MPAQ l=0.5u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 480 0 0 {name=l57 sig_type=std_logic lab=nb_pa}
C {lab_pin.sym} 1340 450 0 0 {name=l58 sig_type=std_logic lab=pb_shift}
C {lab_pin.sym} 1380 420 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 450 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {MPAQ: 20 uA into the nb_pa diode, the floor; the post-amplifier's gain servo adds up to 100 uA} 1300 500 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 450 0 0 {name=MPAD l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 420 0 0 {name=l61 sig_type=std_logic lab=nb_pa}
C {lab_pin.sym} 1760 450 0 0 {name=l62 sig_type=std_logic lab=nb_pa}
C {lab_pin.sym} 1800 480 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 450 0 0 {name=l64 sig_type=std_logic lab=vss}
T {MPAD: nb_pa diode, L as the tails} 1720 500 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 450 0 0 {name=MCPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 420 0 0 {name=l65 sig_type=std_logic lab=nb_pa}
C {lab_pin.sym} 2180 450 0 0 {name=l66 sig_type=std_logic lab=pob}
C {lab_pin.sym} 2220 480 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 450 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 750 0 0 {name=MHDR l=0.13u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 780 0 0 {name=l69 sig_type=std_logic lab=vtia}
C {lab_pin.sym} 80 750 0 0 {name=l70 sig_type=std_logic lab=pob}
C {lab_pin.sym} 120 720 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 750 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {MHDR: TIA power switch, deep triode} 40 800 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 520 750 0 0 {name=CDEC model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 520 720 0 0 {name=l73 sig_type=std_logic lab=vtia}
C {lab_pin.sym} 520 780 0 0 {name=l74 sig_type=std_logic lab=vss}
T {CDEC: vtia decap ~15 pF} 460 800 0 0 0.12 0.12 {}
T {reference switch} 0 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MSWN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l5001 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 1530 0 1 {name=l5002 sig_type=std_logic lab=nref}
C {lab_pin.sym} -20 1500 0 0 {name=l5003 sig_type=std_logic lab=pwr_on}
C {lab_pin.sym} 20 1500 0 1 {name=l5004 sig_type=std_logic lab=vss}
T {MSWN, MSWP: the reference pin's path, open while asleep, so a sleeping lane draws no reference current. Both ends sit near the diode's 0.45 to 0.6 V, where neither device alone conducts well at ss_cold. Wide, so the pin sits within about 40 mV of the diode and the reference source keeps its headroom} -60 1550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1500 0 0 {name=MSWP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=l5005 sig_type=std_logic lab=iref}
C {lab_pin.sym} 440 1470 0 1 {name=l5006 sig_type=std_logic lab=nref}
C {lab_pin.sym} 400 1500 0 0 {name=l5007 sig_type=std_logic lab=pob}
C {lab_pin.sym} 440 1500 0 1 {name=l5008 sig_type=std_logic lab=vdd}
