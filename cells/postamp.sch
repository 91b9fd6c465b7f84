v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {postamp: reference RC, NMOS pair with rppd loads, correction pair} -200 -320 0 0 0.4 0.4 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=MIFAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -120 0 0 {name=l1 sig_type=std_logic lab=fb}
C {lab_pin.sym} 80 -150 0 0 {name=l2 sig_type=std_logic lab=fast}
C {lab_pin.sym} 120 -180 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -150 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {MIFAP: fast_b for the reference-RC bypass TG} 40 -100 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -150 0 0 {name=MIFAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -180 0 0 {name=l5 sig_type=std_logic lab=fb}
C {lab_pin.sym} 500 -150 0 0 {name=l6 sig_type=std_logic lab=fast}
C {lab_pin.sym} 540 -120 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -150 0 0 {name=l8 sig_type=std_logic lab=vss}
T {MIFAN: fast_b for the reference-RC bypass TG} 460 -100 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 940 -150 0 0 {name=RREF w=0.5u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 -180 0 0 {name=l9 sig_type=std_logic lab=rep}
C {lab_pin.sym} 940 -120 0 0 {name=l10 sig_type=std_logic lab=inn}
T {RREF: reference filter R: 11.8k typ, >= 10k at bcs; with CREF a 10 MHz pole on the replica} 880 -100 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1360 -150 0 0 {name=CREF model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 -180 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1360 -120 0 0 {name=l12 sig_type=std_logic lab=vss}
T {CREF: reference filter C: 1.35 pF typ, >= 1.2 pF at bcs} 1300 -100 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -150 0 0 {name=MBN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -180 0 0 {name=l13 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1760 -150 0 0 {name=l14 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1800 -120 0 0 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1800 -150 0 0 {name=l16 sig_type=std_logic lab=vss}
T {MBN: bypass TG NMOS while fast: a few kohm at ss_cold, tau ~ns with CREF} 1720 -100 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -150 0 0 {name=MBP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -120 0 0 {name=l17 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2180 -150 0 0 {name=l18 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2220 -180 0 0 {name=l19 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2220 -150 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {MBP: bypass TG PMOS} 2140 -100 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=M1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 0 {name=l21 sig_type=std_logic lab=an}
C {lab_pin.sym} 80 150 0 0 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 180 0 0 {name=l23 sig_type=std_logic lab=ts}
C {lab_pin.sym} 120 150 0 0 {name=l24 sig_type=std_logic lab=vss}
T {M1: signal device: inp down -> outn up; W a ratio of the inverter NMOS (10u/0.13u) so its density tracks the TIA's; 32u (was 60u) for power, R1 raised to match} 40 200 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 150 0 0 {name=M2 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 120 0 0 {name=l25 sig_type=std_logic lab=ap}
C {lab_pin.sym} 500 150 0 0 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 180 0 0 {name=l27 sig_type=std_logic lab=ts}
C {lab_pin.sym} 540 150 0 0 {name=l28 sig_type=std_logic lab=vss}
T {M2: reference device, matched to M1} 460 200 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 940 150 0 0 {name=R1P w=2u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 120 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 180 0 0 {name=l30 sig_type=std_logic lab=ap}
T {R1P: first-stage load 3u/2u (390 ohm, was 208): with the pair at 32u (was 60u) stage 1 keeps its gain gm*R1 at ~0.7x the current (1.08 mA at tt, was 1.53)} 880 200 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1360 150 0 0 {name=R1N w=2u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 120 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 180 0 0 {name=l32 sig_type=std_logic lab=an}
T {R1N: first-stage load, matched to R1P} 1300 200 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 150 0 0 {name=M5 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 120 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1760 150 0 0 {name=l34 sig_type=std_logic lab=an}
C {lab_pin.sym} 1800 180 0 0 {name=l35 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1800 150 0 0 {name=l36 sig_type=std_logic lab=vss}
T {M5: second stage: an up -> outn down; biased from stage 1's high CM} 1720 200 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 150 0 0 {name=M6 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 120 0 0 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2180 150 0 0 {name=l38 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2220 180 0 0 {name=l39 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2220 150 0 0 {name=l40 sig_type=std_logic lab=vss}
T {M6: second stage, matched to M5} 2140 200 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 450 0 0 {name=MT2 l=0.13u w=104u ng=21 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 420 0 0 {name=l41 sig_type=std_logic lab=t2}
C {lab_pin.sym} 80 450 0 0 {name=l42 sig_type=std_logic lab=nb_pa}
C {lab_pin.sym} 120 480 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 450 0 0 {name=l44 sig_type=std_logic lab=vss}
T {MT2: second-stage tail, saturated: gm set by current, not by the trip point; 104u (was 128u): 1.41 mA at tt (was 1.76); its gm tracks current, so most of the saving is taken in stage 1} 40 500 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 450 0 0 {name=MT l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 420 0 0 {name=l45 sig_type=std_logic lab=ts}
C {lab_pin.sym} 500 450 0 0 {name=l46 sig_type=std_logic lab=nb_pa}
C {lab_pin.sym} 540 480 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 450 0 0 {name=l48 sig_type=std_logic lab=vss}
T {MT: wide tail: caps the pair current near its tt value, triode at ss_cold} 460 500 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 940 450 0 0 {name=RLP w=2u l=1.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 420 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 480 0 0 {name=l50 sig_type=std_logic lab=outp}
T {RLP: load: sets gain gm*RL and the output pole with ~100 fF} 880 500 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1360 450 0 0 {name=RLN w=2u l=1.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 420 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 480 0 0 {name=l52 sig_type=std_logic lab=outn}
T {RLN: load, matched to RLP} 1300 500 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 450 0 0 {name=M3 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 420 0 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1760 450 0 0 {name=l54 sig_type=std_logic lab=cor}
C {lab_pin.sym} 1800 480 0 0 {name=l55 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1800 450 0 0 {name=l56 sig_type=std_logic lab=vss}
T {M3: correction: cor up -> outp down; 30u (was 20u) lowers its Vgs so the tail keeps >= 0.23 V at ss_cold with vref low enough that cor stays under its ceiling at ss_hot; wider costs output bandwidth (60u: -0.06 GHz)} 1720 500 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 450 0 0 {name=M4 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 420 0 0 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2180 450 0 0 {name=l58 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2220 480 0 0 {name=l59 sig_type=std_logic lab=tc}
C {lab_pin.sym} 2220 450 0 0 {name=l60 sig_type=std_logic lab=vss}
T {M4: correction reference side, matched to M3} 2140 500 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 750 0 0 {name=MTC l=2u w=76u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 720 0 0 {name=l61 sig_type=std_logic lab=tc}
C {lab_pin.sym} 80 750 0 0 {name=l62 sig_type=std_logic lab=nb_cor}
C {lab_pin.sym} 120 780 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 750 0 0 {name=l64 sig_type=std_logic lab=vss}
T {MTC: correction tail: 9x iref at L 2u as the reference diode, 450 uA; 76u (not 72u) centres its ratio between ss_cold (drain 0.21 V, -6 % at 72u) and ff_cold; full steering gives +-I*RL ~ 100 mV} 40 800 0 0 0.12 0.12 {}
