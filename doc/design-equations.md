# Design equations: the shunt-feedback TIA with L_G inside the loop

Designer's note for cells/tia_core.sch and cells/lg.sch. The loop analysis follows "Analysis and Design of
Transimpedance Amplifiers for Low-Power, Short-Reach Optical Communications in FinFET Technology"
(University of Pavia, 2025), Section 3.3.2, "Effect of L_G alone". The equations below are written in this
project's symbols, with the range switch and the damping added. Unless a figure is marked as a hand
estimate, it comes from the schematic (the xschem netlist of the cells) in ngspice, TIA alone: photodiode
model at `in` (100 fF, 50 ohm, 50 fF pad), 60 fF stand-in for the post-amplifier at tia_o, 30 fF at rep_o,
vtia fed from vdd through 10 ohm with 20 pF.

## Small-signal model

Inverter: transconductance G = g_mn + g_mp of the N units, output resistance r = 1/(g_dsn + g_dsp), load C_L
at tia_o. Input node `in`: C_I (photodiode and pad, spiral pad side, wiring, off switches). Gate node `g`:
C_G. L_G from `in` to `g`; R_F from tia_o to `in`, C_F across it. Write A = G r and
S = C_F C_L + C_L C_G + C_F C_G.

Opening the loop at the inverter output (tia_o / fb):

    G_LOOP(s) = A (1 + s R_F C_F + s^2 L_G (C_F + C_G)) / D(s)

    D(s) = 1 + s [R_F (C_F + C_G + C_I) + r (C_L + C_G + C_I)]
             + s^2 [L_G (C_F + C_G) + R_F r (C_F C_L + (C_F + C_L)(C_G + C_I))]
             + s^3 L_G [C_I (R_F + r)(C_L + C_G) + r S]
             + s^4 L_G C_I R_F r S

Closed loop, in -> tia_o:

    Z_T(s) = r (G R_F - 1)/(1 + A) * (1 + s R_F C_F/(G R_F - 1) + s^2 L_G (C_F + C_G)/(G R_F - 1)) / E(s)

    E(s) = 1 + s [R_F C_F + (r C_L + (R_F + r)(C_G + C_I))/(1 + A)]
             + s^2 [L_G C_F + (L_G C_G + R_F r (C_L C_F + (C_G + C_I)(C_F + C_L)))/(1 + A)]
             + s^3 L_G [C_I R_F C_F + (C_I (R_F C_G + r C_G + r C_F) + r S)/(1 + A)]
             + s^4 L_G C_I R_F r S/(1 + A)

Midband Z_T0 = r (G R_F - 1)/(1 + A), close to R_F - 1/G when A >> 1. L_G enters only from s^2 up: it leaves
the midband gain alone and splits C_I from C_G, so the input pole no longer sees C_I + C_G together. The
L_G (C_F + C_G) zero pair and the L_G C_G tank inside E(s) lift the response past the first pole. The same
tank also rings.

The range switch and the damping enter as substitutions in the same equations:

- High range (hi = 1): R_F = R_FH.
- Low range (hi = 0): R_F = R_FH || (R_FL + R_TG), where R_TG is the range TG's on-resistance at the corner.
  The step is Z_T0(R_FH)/Z_T0(R_F,low). Because Z_T0 is close to R_F - 1/G, a larger 1/G (ss_cold) deepens
  the step, and a larger R_TG (also ss_cold) makes it shallower.
- Damping: every s L_G becomes Z_LG(s) = (s L_G + R_Q) || R_D. R_Q = 2 pi 2 GHz L_G/8 is the series loss
  (Q = 8 at 2 GHz). R_D is the always-on branch (R_TGH + R_DH), in parallel in the low range with the
  switched branch (R_TGD + R_DL). A parallel R_D sets the tank's quality factor to about R_D sqrt(C_G/L_G),
  in parallel with the series-loss Q. The model leaves out the inverter's Cgd, which bridges g and tia_o; the
  hand model below puts it back.

## The numbers for this design

G and r come from the operating point of the schematic (7 units). R_TG, the damping and R_F were measured on
the cells' devices with both ends at the corner's trip point. The capacitances are hand estimates.

| quantity | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| G (7 units) | 30.5 mS | 9.45 mS | 15.3 mS | 54.6 mS |
| r | 563 ohm | 1.98 kohm | 1.06 kohm | 316 ohm |
| A = G r | 17.2 | 18.7 | 16.1 | 17.3 |
| loop gain at low frequency (double-injection run) | 24.7 dB | 25.4 dB | 24.1 dB | 24.9 dB |
| R_F, high range (R_FH, rppd 2u x 7.3u) | 978 ohm | 1069 ohm | 1085 ohm | 881 ohm |
| R_F, low range (R_FH || (R_FL + R_TG), R_FL rppd 2u x 2.55u, TG 60/60 um) | 303 ohm | 467 ohm | 378 ohm | 258 ohm |
| damping across L_G, high range (always-on branch) | 532 ohm | 3.1 kohm | 1.1 kohm | 319 ohm |
| damping across L_G, low range (both branches) | 76 ohm | 249 ohm | 128 ohm | 54 ohm |
| C_I (hand estimate) | about 350 fF: 150 fF source, 20 fF spiral, 4 fF wire, about 100 fF of the off low-range damping TG, about 20 fF of the always-on TG, about 60 fF of the range TG's far side through R_FL | | | |
| C_G (hand estimate) | 7 x 24 fF Cgs plus 26 fF spiral and wire: about 194 fF; Cgd 7 x 12 = 84 fF from g to tia_o | | | |
| C_L (hand estimate) | about 160 fF: 60 fF stand-in, 7 drains, 6 fF wire, about 50 fF of the off range TG | | | |

Poles of Z_T from the hand model (the nodal equations above, with Cgd, C_F = 5 fF and the estimated
capacitances). This model predicts about 20 to 30 % more bandwidth than the schematic gives; it shows the
mechanism, not the sign-off figures.

| corner | range | poles (hand model) |
|---|---|---|
| tt | high | real 1.26 GHz; pair 2.21 GHz Q 2.45; real 9.11 GHz |
| tt | low | real 0.93 GHz; pair 3.48 GHz Q 0.86; real 21.07 GHz |
| ss_cold | high | pair 1.60 GHz Q 0.60; pair 2.44 GHz Q 1.78 |
| ss_cold | low | real 1.59 GHz; pair 1.97 GHz Q 1.21; real 6.20 GHz |
| ss_hot | high | real 1.37 GHz; pair 2.17 GHz Q 2.09; real 3.83 GHz |
| ss_hot | low | real 1.27 GHz; pair 2.35 GHz Q 0.99; real 12.02 GHz |
| ff_cold | high | real 1.28 GHz; pair 2.35 GHz Q 1.84; real 16.38 GHz |
| ff_cold | low | real 0.73 GHz; pair 4.86 GHz Q 0.79; real 31.76 GHz |

Mechanism: a real pole near 1.2 to 1.6 GHz (the input node, large C_I) and the L_G C_G pair near 2 to 2.4 GHz,
of Q about 2 in the high range. In the schematic the high range at ss_cold and ss_hot droops from a few
hundred MHz onto a shelf close to -3 dB, and the pair lifts the shelf. So the -3 dB point jumps once L_G brings
the pair low enough: at 14 nH for ss_hot and 18 nH for ss_cold. That is why ss_cold sets L_G at the top of the
range. At tt and ff_cold the same pair peaks. The always-on damping TG (NMOS 20 um, PMOS 14 um, bulks at the
rails) holds that peaking: across L_G it is 532 ohm at tt and 319 ohm at ff_cold, and 3.1 kohm at ss_cold,
where the shelf needs the pair undamped.

## L_G from the equations and the sweep

The equations say L_G must bring the L_G C_G pair down to where the first pole's droop sits at ss_cold, about
2 GHz. With C_G near 200 to 290 fF (Cgd partly counted), that means L_G of about 17 to 18 nH. A larger L_G
raises the peaking at tt and ff_cold, which the damping has to hold. The sweep
(`tools/lg_sweep.sh`, deck `benches/lg_sweep.sp`, schematic, TIA alone; the L_G model is L, R_Q for Q = 8 at
2 GHz, and 1.1 fF/nH of spiral capacitance at each end) gives:

| corner | L_G nH | high dBOhm | high BW GHz | high pk dB | low dBOhm | low BW GHz | low pk dB | step dB |
|---|---|---|---|---|---|---|---|---|
| tt | 6 | 59.00 | 1.488 | 0.00 | 48.07 | 3.447 | 0.79 | 10.93 |
| tt | 8 | 59.00 | 2.328 | 0.00 | 48.07 | 3.329 | 0.90 | 10.93 |
| tt | 10 | 59.00 | 2.661 | 0.13 | 48.07 | 3.244 | 0.96 | 10.93 |
| tt | 12 | 59.00 | 2.565 | 0.45 | 48.07 | 3.179 | 0.97 | 10.93 |
| tt | 14 | 59.00 | 2.457 | 0.78 | 48.07 | 3.128 | 0.98 | 10.93 |
| tt | 16 | 59.00 | 2.357 | 1.08 | 48.07 | 3.087 | 0.97 | 10.93 |
| tt | 18 | 59.00 | 2.268 | 1.35 | 48.07 | 3.053 | 0.96 | 10.93 |
| ss_cold | 6 | 59.19 | 1.016 | 0.00 | 50.63 | 2.005 | 0.11 | 8.56 |
| ss_cold | 8 | 59.19 | 1.059 | 0.00 | 50.63 | 2.150 | 0.21 | 8.56 |
| ss_cold | 10 | 59.19 | 1.114 | 0.00 | 50.63 | 2.197 | 0.36 | 8.56 |
| ss_cold | 12 | 59.19 | 1.189 | 0.00 | 50.63 | 2.184 | 0.57 | 8.56 |
| ss_cold | 14 | 59.19 | 1.305 | 0.00 | 50.63 | 2.148 | 0.81 | 8.56 |
| ss_cold | 16 | 59.19 | 1.656 | 0.00 | 50.63 | 2.105 | 1.03 | 8.56 |
| ss_cold | 18 | 59.20 | 2.067 | 0.00 | 50.63 | 2.061 | 1.23 | 8.57 |
| ss_hot | 6 | 59.62 | 1.121 | 0.00 | 49.30 | 2.703 | 0.42 | 10.32 |
| ss_hot | 8 | 59.62 | 1.194 | 0.00 | 49.30 | 2.651 | 0.64 | 10.32 |
| ss_hot | 10 | 59.62 | 1.306 | 0.00 | 49.30 | 2.582 | 0.83 | 10.32 |
| ss_hot | 12 | 59.62 | 1.547 | 0.00 | 49.30 | 2.516 | 0.96 | 10.32 |
| ss_hot | 14 | 59.62 | 2.177 | 0.00 | 49.31 | 2.459 | 1.06 | 10.31 |
| ss_hot | 16 | 59.62 | 2.180 | 0.11 | 49.31 | 2.409 | 1.12 | 10.31 |
| ss_hot | 18 | 59.62 | 2.127 | 0.41 | 49.31 | 2.366 | 1.16 | 10.31 |
| ff_cold | 6 | 58.21 | 1.972 | 0.00 | 47.02 | 4.016 | 0.74 | 11.19 |
| ff_cold | 8 | 58.21 | 2.877 | 0.05 | 47.02 | 3.907 | 0.77 | 11.19 |
| ff_cold | 10 | 58.21 | 2.745 | 0.20 | 47.02 | 3.834 | 0.77 | 11.19 |
| ff_cold | 12 | 58.21 | 2.607 | 0.34 | 47.02 | 3.782 | 0.76 | 11.19 |
| ff_cold | 14 | 58.21 | 2.488 | 0.45 | 47.02 | 3.742 | 0.74 | 11.19 |
| ff_cold | 16 | 58.21 | 2.386 | 0.54 | 47.02 | 3.711 | 0.73 | 11.19 |
| ff_cold | 18 | 58.21 | 2.299 | 0.61 | 47.02 | 3.685 | 0.72 | 11.19 |

doc/img/lg_sweep.png plots this table (`tools/plot_lg_sweep.py`).

**Chosen: L_G = 18 nH.** This is the top of the allowed range and the only swept value at which the high
range reaches 2 GHz at ss_cold (2.07 GHz). The cost is 1.35 dB of high-range peaking at tt.

Figures at 18 nH against the targets:
- Met: midband gain at tt is 59.00 dBOhm, and high-range bandwidth at ff_cold is 2.30 GHz.
- Not met: high-range bandwidth >= 2.3 GHz at ss_cold, ss_hot and tt (2.07, 2.13 and 2.27 GHz).
- Not met: peaking <= 1.0 dB. High range at tt gives 1.35 dB; low range gives 1.23 dB at ss_cold and 1.16 dB
  at ss_hot.
- Just missed: the gain aim of 59.5 dBOhm. R_FH was lowered from 1.03 kohm to 0.98 kohm, which gave
  0.5 dB of gain for about 0.3 GHz of ss_cold bandwidth. The result also holds up better to L_G: at 16.2 nH
  (-10 %) the worst bandwidth is 1.84 GHz, against 1.33 GHz for an otherwise similar sizing with
  R_FH = 1.03 kohm (exploration runs).
- Range step: 10.9, 8.6, 10.3 and 11.2 dB (tt, ss_cold, ss_hot, ff_cold), inside 8.5 to 11.5 dB.

The ss_cold figure sits on the edge of the jump described above: at 16 nH it is 1.66 GHz.

## Sizes and why (the same reasons stand as text in cells/tia_core.sch)

| device | size | why |
|---|---|---|
| MN1..MN7, MP1..MP7 | Wn 10u ng=4, Wp 20u ng=8, L 0.13u, one instance a unit | N = 7 gives G = 9.45 mS at ss_cold (>= 7 mS). N = 8 or 9 added C_G and C_L and gave no bandwidth back at ss_cold. Wp = 2 Wn puts the trip point near mid-rail. Each unit has its own instance so that it draws its own mismatch. |
| RFH | rppd 2u x 7.3u, about 980 ohm | high-range feedback; sets about 59 dBOhm at tt; its 4kT/R noise over 1.5 GHz is about 160 nA rms of the 239 nA total (.noise, tt) |
| MTGN, MTGP | 60u/60u, ng=24 (2.5u fingers), at the fb end | range TG. It is wide enough that R_TG stays small against R_FL at ss_cold (step 8.6 dB there); at 50u the step fell to 8.1 dB. It is no wider because its off capacitance loads tia_o, and loads `in` through R_FL. MTGP's bulk is on its own source node nl, in its own n-well: with no body effect its resistance at ss_cold halves. |
| CNWTG | cparasitic 18f | estimated n-well capacitance of MTGP, 0.3 fF per um |
| RFL | rppd 2u x 2.55u, about 365 ohm | with R_TG sets the low range about 11 dB below at tt and 8.6 dB at ss_cold |
| MDN, MDP | 100u / 130u, ng=40/52 | low-range damping TG across L_G; on when hi = 0. Without it the low range rings 7 dB. MDP's bulk is on nd, so it still damps at ss_cold (249 ohm). It is no wider because, when off, it adds about 0.9 fF per um to `in`. |
| CNWD | cparasitic 39f | estimated n-well capacitance of MDP |
| RDL | rppd 4u x 0.5u, about 50 ohm | fixed part of the low-range damping |
| MDHN, MDHP | 20u / 14u, gates at vdd / vss, bulks at the rails | always-on damping; its resistance falls with Gm (3.1 kohm at ss_cold, 532 ohm at tt, 319 ohm at ff_cold with RDH) |
| RDH | rppd 1u x 0.5u, about 200 ohm | floor of the always-on damping |
| MIP, MIN | 4u / 2u | hi_b inverter from vdd/vss; the TG gates swing rail to rail. It is static, so it is small. |
| MRN, MRP | one unit: 10u / 20u on vtia | replica. It sits at the main inverter's trip point and tracks it (0 mV difference at all four corners, DC). |
| RR | rppd 1u x 7u, about 1.9 kohm | replica feedback. It sets only DC and stability (phase margin 68 to 74 degrees), because the output is RC-filtered downstream. |
| CW0..CW4 | cparasitic 6, 6, 4, 2, 2 fF | estimated wire loads of g, tia_o, in, rg and rep_o |
| lg: L1, RQ | 18 nH, 28.27 ohm | L_G from the sweep; RQ = 2 pi 2 GHz L/8 for Q = 8 at 2 GHz. These are ideal elements because the kit has no inductor model. |
| lg: CA, CB | cparasitic 20f each | estimated spiral-to-substrate capacitance, split between the ends (about 1.1 fF/nH at each end) |
