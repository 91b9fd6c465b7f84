v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {postamp} -200 -320 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=rep}
C {opin.sym} -300 -40 0 0 {name=p5 lab=outp}
C {opin.sym} -300 0 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 40 0 0 {name=p7 lab=cor}
C {ipin.sym} -300 80 0 0 {name=p8 lab=vref}
C {ipin.sym} -300 120 0 0 {name=p9 lab=fast}
C {ipin.sym} -300 160 0 0 {name=p10 lab=nb_pa}
C {ipin.sym} -300 200 0 0 {name=p11 lab=nb_cor}
C {ipin.sym} -300 240 0 0 {name=p12 lab=pb_shift}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=MIFAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -120 0 0 {name=l1 sig_type=std_logic lab=fx}
C {lab_pin.sym} 80 -150 0 0 {name=l2 sig_type=std_logic lab=fast}
C {lab_pin.sym} 120 -180 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -150 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {MIFAP, MIFAN: bypass drive, first inverter} 40 -100 0 0 0.12 0.12 {}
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
T {MGNP, MGNN: gn, fast again, for MBN and MBD} 460 -550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -600 0 0 {name=MTDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -630 0 0 {name=l408 sig_type=std_logic lab=fast}
C {lab_pin.sym} 920 -600 0 0 {name=l409 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -570 0 0 {name=l410 sig_type=std_logic lab=fy}
C {lab_pin.sym} 960 -600 0 0 {name=l411 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -600 0 0 {name=MTDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -570 0 0 {name=l412 sig_type=std_logic lab=fy}
C {lab_pin.sym} 1340 -600 0 0 {name=l413 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -630 0 0 {name=l414 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1380 -600 0 0 {name=l415 sig_type=std_logic lab=vdd}
T {MTDN, MTDP: always on. They delay fast by about one inverter, so that gp crosses mid-rail within 5 ps of gn at tt, ss_cold and ff_cold and the two halves of the bypass open together} 1300 -550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -600 0 0 {name=MGPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -570 0 0 {name=l416 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1760 -600 0 0 {name=l417 sig_type=std_logic lab=fy}
C {lab_pin.sym} 1800 -630 0 0 {name=l418 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 -600 0 0 {name=l419 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -600 0 0 {name=MGPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -630 0 0 {name=l420 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2180 -600 0 0 {name=l421 sig_type=std_logic lab=fy}
C {lab_pin.sym} 2220 -570 0 0 {name=l422 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -600 0 0 {name=l423 sig_type=std_logic lab=vss}
T {MGPP, MGPN: gp, fast_b, for MBP} 2140 -550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 -600 0 0 {name=MBD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2640 -570 0 0 {name=l424 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2600 -600 0 0 {name=l425 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2640 -630 0 0 {name=l426 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2640 -600 0 0 {name=l427 sig_type=std_logic lab=vdd}
T {MBD: dummy on inn. It takes back the charge that MBP leaves on CREF as it opens. 1u, not half of MBP, because MBN hardly conducts with inn near 0.78 V} 2560 -550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -150 0 0 {name=MSS l=0.5u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -120 0 0 {name=l9 sig_type=std_logic lab=sig_shift}
C {lab_pin.sym} 920 -150 0 0 {name=l10 sig_type=std_logic lab=pb_shift}
C {lab_pin.sym} 960 -180 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -150 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {MSS: I_S 175 uA, 1.75x MVP} 880 -100 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1360 -150 0 0 {name=RS w=1u l=3.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -180 0 0 {name=l13 sig_type=std_logic lab=sig_shift}
C {lab_pin.sym} 1360 -120 0 0 {name=l14 sig_type=std_logic lab=inp}
T {RS: R_S 1.07k: the gate sits 0.19 V above tia_o} 1300 -100 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1780 -150 0 0 {name=CS model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1780 -180 0 0 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1780 -120 0 0 {name=l16 sig_type=std_logic lab=sig_shift}
T {CS: C_S 5 pF; bottom plate on the gate side} 1720 -100 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 2200 -150 0 0 {name=CBP model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 2200 -180 0 0 {name=l17 sig_type=std_logic lab=sig_shift}
C {lab_pin.sym} 2200 -120 0 0 {name=l18 sig_type=std_logic lab=vss}
T {CBP: C_S bottom plate, 7 aF/um2 (estimate)} 2140 -100 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 150 0 0 {name=MSR l=0.5u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 180 0 0 {name=l19 sig_type=std_logic lab=rep_shift}
C {lab_pin.sym} 80 150 0 0 {name=l20 sig_type=std_logic lab=pb_shift}
C {lab_pin.sym} 120 120 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 150 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {MSR: I_S, the signal side's source again, so that both shifts match in current, noise and corner} 40 200 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 520 150 0 0 {name=RSR w=1u l=3.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 120 0 0 {name=l23 sig_type=std_logic lab=rep_shift}
C {lab_pin.sym} 520 180 0 0 {name=l24 sig_type=std_logic lab=rep}
T {RSR: R_S again; rep_shift then follows rep_o through R_S into C_REF in 1 to 2 ns while fast} 460 200 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 940 150 0 0 {name=RREF w=0.5u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 120 0 0 {name=l25 sig_type=std_logic lab=rep_shift}
C {lab_pin.sym} 940 180 0 0 {name=l26 sig_type=std_logic lab=inn}
T {RREF: reference filter, carries no DC} 880 200 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1360 150 0 0 {name=CREF model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 120 0 0 {name=l27 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1360 180 0 0 {name=l28 sig_type=std_logic lab=vss}
T {CREF: 1.0 pF: with RREF, a corner near 13 MHz on the replica's noise; settles through R_S while fast} 1300 200 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 150 0 0 {name=MBN l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 120 0 0 {name=l29 sig_type=std_logic lab=rep_shift}
C {lab_pin.sym} 1760 150 0 0 {name=l30 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1800 180 0 0 {name=l31 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1800 150 0 0 {name=l32 sig_type=std_logic lab=vss}
T {MBN: RREF bypass while fast} 1720 200 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 150 0 0 {name=MBP l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 180 0 0 {name=l33 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2180 150 0 0 {name=l34 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2220 120 0 0 {name=l35 sig_type=std_logic lab=rep_shift}
C {lab_pin.sym} 2220 150 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 450 0 0 {name=M1 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 420 0 0 {name=l37 sig_type=std_logic lab=an}
C {lab_pin.sym} 80 450 0 0 {name=l38 sig_type=std_logic lab=sig_shift}
C {lab_pin.sym} 120 480 0 0 {name=l39 sig_type=std_logic lab=ts}
C {lab_pin.sym} 120 450 0 0 {name=l40 sig_type=std_logic lab=vss}
T {M1: first pair, 48u: its tail keeps 129 mV or more at every corner (169 mV at ss_cold)} 40 500 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 450 0 0 {name=M2 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 420 0 0 {name=l41 sig_type=std_logic lab=ap}
C {lab_pin.sym} 500 450 0 0 {name=l42 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 480 0 0 {name=l43 sig_type=std_logic lab=ts}
C {lab_pin.sym} 540 450 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 940 450 0 0 {name=R1P w=2u l=3.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 420 0 0 {name=l45 sig_type=std_logic lab=vload}
C {lab_pin.sym} 940 480 0 0 {name=l46 sig_type=std_logic lab=ap}
C {sg13g2_pr/rppd.sym} 1360 450 0 0 {name=R1N w=2u l=3.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 420 0 0 {name=l47 sig_type=std_logic lab=vload}
C {lab_pin.sym} 1360 480 0 0 {name=l48 sig_type=std_logic lab=an}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 450 0 0 {name=MT l=0.5u w=130u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 420 0 0 {name=l49 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1760 450 0 0 {name=l50 sig_type=std_logic lab=nb_pa}
C {lab_pin.sym} 1800 480 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 450 0 0 {name=l52 sig_type=std_logic lab=vss}
T {MT: first tail, 13/60 of MT2, on the servoed line} 1720 500 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 450 0 0 {name=M5 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 420 0 0 {name=l53 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2180 450 0 0 {name=l54 sig_type=std_logic lab=an}
C {lab_pin.sym} 2220 480 0 0 {name=l55 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2220 450 0 0 {name=l56 sig_type=std_logic lab=vss}
T {M5: second pair, strong inversion} 2140 500 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 750 0 0 {name=M6 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 720 0 0 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 750 0 0 {name=l58 sig_type=std_logic lab=ap}
C {lab_pin.sym} 120 780 0 0 {name=l59 sig_type=std_logic lab=t2}
C {lab_pin.sym} 120 750 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 750 0 0 {name=MT2 l=0.5u w=600u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 720 0 0 {name=l61 sig_type=std_logic lab=t2}
C {lab_pin.sym} 500 750 0 0 {name=l62 sig_type=std_logic lab=nb_pa}
C {lab_pin.sym} 540 780 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 750 0 0 {name=l64 sig_type=std_logic lab=vss}
T {MT2: second tail, 3x the servo's replica tail MTR} 460 800 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 940 750 0 0 {name=RLP w=2u l=1.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 720 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 780 0 0 {name=l66 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 1360 750 0 0 {name=RLN w=2u l=1.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 720 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 780 0 0 {name=l68 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 750 0 0 {name=M3 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 720 0 0 {name=l69 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1760 750 0 0 {name=l70 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1800 780 0 0 {name=l71 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1800 750 0 0 {name=l72 sig_type=std_logic lab=vss}
T {M3, M4: correction pair; cor drives M4, on outn, so a rising cor pulls outn down} 1720 800 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 750 0 0 {name=M4 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 720 0 0 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2180 750 0 0 {name=l74 sig_type=std_logic lab=cor}
C {lab_pin.sym} 2220 780 0 0 {name=l75 sig_type=std_logic lab=tc}
C {lab_pin.sym} 2220 750 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1050 0 0 {name=MTC l=2u w=105.6u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1020 0 0 {name=l77 sig_type=std_logic lab=tcl}
C {lab_pin.sym} 80 1050 0 0 {name=l78 sig_type=std_logic lab=nb_cor}
C {lab_pin.sym} 120 1080 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1050 0 0 {name=l80 sig_type=std_logic lab=vss}
T {MTC: 0.6 mA, 12x iref at the reference diode's L; 13.2x in width, because its drain sits near 0.2 V against the diode's 0.5 V: steered whole, about 125 mV of correction at the output. Each load carries half of it, so more current lowers the output common mode and bw_high at ss_cold (1 mA cost 0.1 GHz)} 40 1100 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1500 0 0 {name=MSK l=2u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 1 {name=l300 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2980 1500 0 0 {name=l301 sig_type=std_logic lab=nb_cor}
C {lab_pin.sym} 3020 1530 0 1 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 1500 0 1 {name=l303 sig_type=std_logic lab=vss}
T {MSK: sinks 6/7 of I_S (3x iref) from rep_o; nb_pa moves with the gain servo, so it takes the fixed line, so the one-unit replica takes I_S/7, as each main unit does, and both outputs shift alike} 3100 1480 0 0 0.12 0.12 {}
C {ipin.sym} -300 420 0 0 {name=p20 lab=pwr_on}
C {opin.sym} -300 460 0 0 {name=p21 lab=srv_o}
C {ipin.sym} -300 500 0 0 {name=p22 lab=srv}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2300 0 0 {name=MPWP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2330 0 1 {name=l320 sig_type=std_logic lab=pwr_b}
C {lab_pin.sym} 2980 2300 0 0 {name=l321 sig_type=std_logic lab=pwr_on}
C {lab_pin.sym} 3020 2270 0 1 {name=l322 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 2300 0 1 {name=l323 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2500 0 0 {name=MPWN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2470 0 1 {name=l324 sig_type=std_logic lab=pwr_b}
C {lab_pin.sym} 2980 2500 0 0 {name=l325 sig_type=std_logic lab=pwr_on}
C {lab_pin.sym} 3020 2530 0 1 {name=l326 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 2500 0 1 {name=l327 sig_type=std_logic lab=vss}
T {MPWP, MPWN: pwr_b for the first stage's header and clamps} 3100 2280 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2700 0 0 {name=MHL l=0.13u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2730 0 1 {name=l330 sig_type=std_logic lab=vload}
C {lab_pin.sym} 2980 2700 0 0 {name=l331 sig_type=std_logic lab=pwr_b}
C {lab_pin.sym} 3020 2670 0 1 {name=l332 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 2700 0 1 {name=l333 sig_type=std_logic lab=vdd}
T {MHL: header of the first stage's loads. Asleep it opens and the clamps pull ap and an low, so the second pair is off and its 620 um tail no longer leaks about 16 uA at ff, 100 C.} 3100 2680 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2900 0 0 {name=MCLP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2870 0 1 {name=l340 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2980 2900 0 0 {name=l341 sig_type=std_logic lab=pwr_b}
C {lab_pin.sym} 3020 2930 0 1 {name=l342 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 2900 0 1 {name=l343 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3100 0 0 {name=MCLN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 3070 0 1 {name=l350 sig_type=std_logic lab=an}
C {lab_pin.sym} 2980 3100 0 0 {name=l351 sig_type=std_logic lab=pwr_b}
C {lab_pin.sym} 3020 3130 0 1 {name=l352 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 3100 0 1 {name=l353 sig_type=std_logic lab=vss}
T {MCLP, MCLN: clamps, asleep only} 3100 3080 0 0 0.12 0.12 {}
T {R1P, R1N: first-stage loads, 3.05u x 2u: 4.4 to 5.6 dB with the servoed tail, and the second pair's tail keeps 125 mV or more} 1000 420 0 0 0.12 0.12 {}
T {RLP, RLN: output loads, 1.56u x 2u, 7.6 % above the servo's unit: they make up the gain that the lower R_F gives away. Longer loads lower the output common mode, which the integrator's tail needs for its headroom.} 1000 720 0 0 0.12 0.12 {}
T {gain servo} 0 3400 0 0 0.3 0.3 {}
T {Stage 2's gain is gm2 RL. A replica of stage 2 at 1/3 gets a gate step dV = I_x R_x and sinks I_y from its second drain; the OTA trims the nb_pa diode's current until gm_r dV = I_y, so gm2 RL = 3 I_y RL / (I_x R_x) = 2.4, a ratio of rppd resistors of one width and of iref's mirrors. Stage 1's tail rides on the same line.} 0 3450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=MRA l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l1001 sig_type=std_logic lab=dra}
C {lab_pin.sym} 20 3630 0 1 {name=l1002 sig_type=std_logic lab=trr}
C {lab_pin.sym} -20 3600 0 0 {name=l1003 sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 3600 0 1 {name=l1004 sig_type=std_logic lab=vss}
T {MRA, MRB: stage 2's pair at 1/3} -60 3650 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3600 0 0 {name=MRB l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3570 0 1 {name=l1005 sig_type=std_logic lab=drb}
C {lab_pin.sym} 440 3630 0 1 {name=l1006 sig_type=std_logic lab=trr}
C {lab_pin.sym} 400 3600 0 0 {name=l1007 sig_type=std_logic lab=gb}
C {lab_pin.sym} 440 3600 0 1 {name=l1008 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3600 0 0 {name=MTR l=0.5u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3570 0 1 {name=l1009 sig_type=std_logic lab=trr}
C {lab_pin.sym} 860 3630 0 1 {name=l1010 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 3600 0 0 {name=l1011 sig_type=std_logic lab=nb_pa}
C {lab_pin.sym} 860 3600 0 1 {name=l1012 sig_type=std_logic lab=vss}
T {MTR: MT2 at 1/3} 780 3650 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1260 3600 0 0 {name=RRA1 w=2u l=1.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 3570 0 1 {name=l1013 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 3630 0 1 {name=l1014 sig_type=std_logic lab=ra1}
T {RRA1..3, RRB1..3: three 1.45u units in series} 1200 3650 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1680 3600 0 0 {name=RRA2 w=2u l=1.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3570 0 1 {name=l1015 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 1680 3630 0 1 {name=l1016 sig_type=std_logic lab=ra2}
C {sg13g2_pr/rppd.sym} 2100 3600 0 0 {name=RRA3 w=2u l=1.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3570 0 1 {name=l1017 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 2100 3630 0 1 {name=l1018 sig_type=std_logic lab=dra}
C {sg13g2_pr/rppd.sym} 2520 3600 0 0 {name=RRB1 w=2u l=1.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 3570 0 1 {name=l1019 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 3630 0 1 {name=l1020 sig_type=std_logic lab=rb1}
C {sg13g2_pr/rppd.sym} 2940 3600 0 0 {name=RRB2 w=2u l=1.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 3570 0 1 {name=l1021 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 2940 3630 0 1 {name=l1022 sig_type=std_logic lab=rb2}
C {sg13g2_pr/rppd.sym} 3360 3600 0 0 {name=RRB3 w=2u l=1.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 3570 0 1 {name=l1023 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 3360 3630 0 1 {name=l1024 sig_type=std_logic lab=drb}
C {sg13g2_pr/rppd.sym} 0 4000 0 0 {name=RC w=2u l=3.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3970 0 1 {name=l1025 sig_type=std_logic lab=vload}
C {lab_pin.sym} 0 4030 0 1 {name=l1026 sig_type=std_logic lab=ga}
T {RC: R1 again, from vload; with I_x it sets the replica's gates about 40 mV below vdd, so its tail keeps its headroom when the main tails run low. Asleep MHL opens vload and MGCL pulls the gates low, so the replica's 200 um tail does not leak} -60 4050 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 0 4400 0 0 {name=RX1 w=2u l=1.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4370 0 1 {name=l1027 sig_type=std_logic lab=ga}
C {lab_pin.sym} 0 4430 0 1 {name=l1028 sig_type=std_logic lab=rx1}
T {RX1..6: R_x, six 1.45u units: dV about 150 mV. The replica pair's offset (sigma about 7 mV at 8u x 0.13u) reads as a gm error of V_os / dV, so dV is as large as the pair's linear range allows (about 7 % compression)} -60 4450 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 420 4400 0 0 {name=RX2 w=2u l=1.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 4370 0 1 {name=l1029 sig_type=std_logic lab=rx1}
C {lab_pin.sym} 420 4430 0 1 {name=l1030 sig_type=std_logic lab=rx2}
C {sg13g2_pr/rppd.sym} 840 4400 0 0 {name=RX3 w=2u l=1.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 4370 0 1 {name=l1031 sig_type=std_logic lab=rx2}
C {lab_pin.sym} 840 4430 0 1 {name=l1032 sig_type=std_logic lab=rx3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 4400 0 0 {name=MIX l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4370 0 1 {name=l1033 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1280 4430 0 1 {name=l1034 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 4400 0 0 {name=l1035 sig_type=std_logic lab=nb_cor}
C {lab_pin.sym} 1280 4400 0 1 {name=l1036 sig_type=std_logic lab=vss}
T {MIX: I_x 100 uA, 2x iref, through RC and R_x} 1200 4450 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4400 0 0 {name=MIY l=2u w=70.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4370 0 1 {name=l1037 sig_type=std_logic lab=drb}
C {lab_pin.sym} 1700 4430 0 1 {name=l1038 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 4400 0 0 {name=l1039 sig_type=std_logic lab=nb_cor}
C {lab_pin.sym} 1700 4400 0 1 {name=l1040 sig_type=std_logic lab=vss}
T {MIY: I_y 440 uA, 8.8x iref} 1620 4450 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4800 0 0 {name=MSI1 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=l1041 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 20 4830 0 1 {name=l1042 sig_type=std_logic lab=stn}
C {lab_pin.sym} -20 4800 0 0 {name=l1043 sig_type=std_logic lab=dra}
C {lab_pin.sym} 20 4800 0 1 {name=l1044 sig_type=std_logic lab=vss}
T {MSI1, MSI2: OTA input, as the offset loop's} -60 4850 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4800 0 0 {name=MSI2 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4770 0 1 {name=l1045 sig_type=std_logic lab=so1}
C {lab_pin.sym} 440 4830 0 1 {name=l1046 sig_type=std_logic lab=stn}
C {lab_pin.sym} 400 4800 0 0 {name=l1047 sig_type=std_logic lab=drb}
C {lab_pin.sym} 440 4800 0 1 {name=l1048 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 4800 0 0 {name=MSL1 l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 4830 0 1 {name=l1049 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 860 4770 0 1 {name=l1050 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 4800 0 0 {name=l1051 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 860 4800 0 1 {name=l1052 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4800 0 0 {name=MSL2 l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 4830 0 1 {name=l1053 sig_type=std_logic lab=so1}
C {lab_pin.sym} 1280 4770 0 1 {name=l1054 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 4800 0 0 {name=l1055 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 1280 4800 0 1 {name=l1056 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4800 0 0 {name=MSTO l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4770 0 1 {name=l1057 sig_type=std_logic lab=stn}
C {lab_pin.sym} 1700 4830 0 1 {name=l1058 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 4800 0 0 {name=l1059 sig_type=std_logic lab=nb_cor}
C {lab_pin.sym} 1700 4800 0 1 {name=l1060 sig_type=std_logic lab=vss}
T {MSTO: OTA tail, 1x iref} 1620 4850 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4800 0 0 {name=MS7 l=1u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4830 0 1 {name=l1061 sig_type=std_logic lab=srv_o}
C {lab_pin.sym} 2120 4770 0 1 {name=l1062 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 4800 0 0 {name=l1063 sig_type=std_logic lab=so1}
C {lab_pin.sym} 2120 4800 0 1 {name=l1064 sig_type=std_logic lab=vdd}
T {MS7, MS8: second stage; srv_o drives one gate only} 2040 4850 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 4800 0 0 {name=MS8 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 4770 0 1 {name=l1065 sig_type=std_logic lab=srv_o}
C {lab_pin.sym} 2540 4830 0 1 {name=l1066 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 4800 0 0 {name=l1067 sig_type=std_logic lab=nb_cor}
C {lab_pin.sym} 2540 4800 0 1 {name=l1068 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2940 4800 0 0 {name=RSZ w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 4770 0 1 {name=l1069 sig_type=std_logic lab=srv_o}
C {lab_pin.sym} 2940 4830 0 1 {name=l1070 sig_type=std_logic lab=scz}
T {RSZ, CSM: Miller compensation, about 2.4 pF: the servo loop's unity gain near 10 MHz; 58 deg or more (ff_cold is the least)} 2880 4850 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 3360 4800 0 0 {name=CSM model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 3360 4770 0 1 {name=l1071 sig_type=std_logic lab=so1}
C {lab_pin.sym} 3360 4830 0 1 {name=l1072 sig_type=std_logic lab=scz}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5200 0 0 {name=MTL l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5230 0 1 {name=l1073 sig_type=std_logic lab=tl}
C {lab_pin.sym} 20 5170 0 1 {name=l1074 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 5200 0 0 {name=l1075 sig_type=std_logic lab=pb_shift}
C {lab_pin.sym} 20 5200 0 1 {name=l1076 sig_type=std_logic lab=vdd}
T {MTL: trim limit, 100 uA: nb_pa's diode gets 20 to 120 uA, so the servo cannot run the replica out of saturation} -60 5250 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 5200 0 0 {name=MTRIM l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 5230 0 1 {name=l1077 sig_type=std_logic lab=nb_pa}
C {lab_pin.sym} 440 5170 0 1 {name=l1078 sig_type=std_logic lab=tl}
C {lab_pin.sym} 400 5200 0 0 {name=l1079 sig_type=std_logic lab=srv}
C {lab_pin.sym} 440 5200 0 1 {name=l1080 sig_type=std_logic lab=vdd}
T {MTRIM: trim into the nb_pa diode} 360 5250 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 5200 0 0 {name=MSOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 5230 0 1 {name=l1081 sig_type=std_logic lab=so1}
C {lab_pin.sym} 860 5170 0 1 {name=l1082 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 5200 0 0 {name=l1083 sig_type=std_logic lab=pwr_on}
C {lab_pin.sym} 860 5200 0 1 {name=l1084 sig_type=std_logic lab=vdd}
T {MSOFF, MSRV: asleep, the second stage and the trim off} 780 5250 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 5200 0 0 {name=MSRV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 5230 0 1 {name=l1085 sig_type=std_logic lab=srv_o}
C {lab_pin.sym} 1280 5170 0 1 {name=l1086 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 5200 0 0 {name=l1087 sig_type=std_logic lab=pwr_on}
C {lab_pin.sym} 1280 5200 0 1 {name=l1088 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 3000 4400 0 0 {name=RX4 w=2u l=1.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 4370 0 1 {name=l8001 sig_type=std_logic lab=rx3}
C {lab_pin.sym} 3000 4430 0 1 {name=l8002 sig_type=std_logic lab=rx4}
C {sg13g2_pr/rppd.sym} 3420 4400 0 0 {name=RX5 w=2u l=1.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3420 4370 0 1 {name=l8003 sig_type=std_logic lab=rx4}
C {lab_pin.sym} 3420 4430 0 1 {name=l8004 sig_type=std_logic lab=rx5}
C {sg13g2_pr/rppd.sym} 3840 4400 0 0 {name=RX6 w=2u l=1.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3840 4370 0 1 {name=l8005 sig_type=std_logic lab=rx5}
C {lab_pin.sym} 3840 4430 0 1 {name=l8006 sig_type=std_logic lab=gb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 5700 0 0 {name=MTCF l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 5670 0 1 {name=l9105 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1700 5730 0 1 {name=l9106 sig_type=std_logic lab=tcl}
C {lab_pin.sym} 1660 5700 0 0 {name=l9107 sig_type=std_logic lab=pwr_on}
C {lab_pin.sym} 1700 5700 0 1 {name=l9108 sig_type=std_logic lab=vss}
T {MTCF: MTC's footer, off asleep: with the correction pair's gates high, MTC alone leaked several uA at ff, 100 C} 1620 5750 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 5700 0 0 {name=MGCL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 5670 0 1 {name=l9109 sig_type=std_logic lab=ga}
C {lab_pin.sym} 2120 5730 0 1 {name=l9110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 5700 0 0 {name=l9111 sig_type=std_logic lab=pwr_b}
C {lab_pin.sym} 2120 5700 0 1 {name=l9112 sig_type=std_logic lab=vss}
T {MGCL: the replica's gates low while asleep} 2040 5750 0 0 0.12 0.12 {}
