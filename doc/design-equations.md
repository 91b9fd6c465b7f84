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

G and r come from the operating point of the schematic (7 units, unchanged from the first core). R_F was
measured on the cell's rppd devices at each corner's resistor and temperature setting. C_I and the step come
from the TIA-alone deck of the L_G sweep (below) and from the input-admittance runs described after the table.

| quantity | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| G (7 units) | 30.5 mS | 9.45 mS | 15.3 mS | 54.6 mS |
| r | 563 ohm | 1.98 kohm | 1.06 kohm | 316 ohm |
| A = G r | 17.2 | 18.7 | 16.1 | 17.3 |
| R_FH (rppd 2u x 6.8u) | 914 ohm | 998 ohm | 1013 ohm | 823 ohm |
| R_FL (rppd 2u x 2.4u), in series with the range TG | 345 ohm | 376 ohm | 379 ohm | 314 ohm |
| core's capacitance at `in` to ground (g and tia_o driven in phase) | 187 fF | 173 fF | 179 fF | 196 fF |
| core's capacitance at `in` with g and tia_o at AC ground | 224 fF | 219 fF | 227 fF | 229 fF |
| range step, TIA alone | 10.87 dB | 8.80 dB | 10.36 dB | 11.10 dB |

The two capacitance rows come from a scratch deck that drives `in` of a biased core (high range) through a
large capacitor and reads the imaginary part of the input admittance at 100 MHz. The first row drives g and
tia_o with the same AC voltage, so it holds only the capacitance from `in` to ground (C_I's share of the core).
The second row adds what `in` sees toward g (across L_G) and toward tia_o (C_F). With every switch and CFL
removed the first row falls to 8 fF, so about 165 to 190 fF is switch capacitance, and most of it is the
range TG's far side (node nl, about 100 fF of junction, overlap and n-well) seen through R_FL. With the
photodiode and pad (150 fF) and the spiral's pad side (22 fF), C_I is about 350 fF at every corner.

### What sets the bandwidth at ss_cold

At ss_cold the inverters run at 29 uA a unit, r is 1.98 kohm and the output pole r C_L sits near 500 MHz
open loop. The closed loop then droops from a few hundred megahertz onto a shelf near -2 dB, and only the
L_G C_G pair lifts it. Three things moved the shelf on the first core, measured on the TIA alone with a 60 fF
load at tia_o (response at 1.5 GHz against 50 MHz, high range):

- The range TG's far side is the largest single load at `in`: without it (and without the damping) the
  response at ss_cold was -0.27 dB, with it -1.78 dB. A narrower TG loses the step at ss_cold (30/30 um gave
  6.3 dB), so it stays, as 45/80 um. Its PMOS carries most of the current at ss_cold, so that half is wider.
- Capacitance at tia_o costs more than the same capacitance at `in` at ss_cold, because r is high there.
  Moving the range TG's n-well from nl to tia_o saved 30 fF at `in` and cost 0.3 dB.
- The low-range damping's NMOS put its drain junction to substrate on `in` (about 50 fF). The PMOS alone,
  with its bulk on nd, faces its own well, which is g through RDL: that junction sits across L_G, where
  it is nearly harmless.

With these, a lower R_FH (910 ohm at tt for 980) and L_G at 20 nH, the TIA alone reads -0.63 dB at 1.5 GHz
at ss_cold (-1.34 dB at 18 nH, -2.02 dB at 16 nH, -2.21 dB for the first core at 18 nH).

The lower R_FH and the larger L_G raise the low range's ringing. The PMOS damping (140 um) and a 150 fF cmim
across R_FL (CFL) hold it. CFL is a feedback zero in the low range only: in the high range the TG is off and
nl already loads `in` through R_FL, so CFL adds almost nothing there. On the TIA alone the low range peaks
1.5 dB at ss_cold and 0.1 dB at tt (7 to 10 dB without the damping and CFL).

## The chain at ss_cold

The post-amplifier adds two poles per side after the TIA, each above 4.3 GHz at ss_cold, and its input
(pair gate through C_S, about 98 fF) loads tia_o. The split of the response at 1.5 GHz against 50 MHz,
high range, at ss_cold:

| part | at 1.5 GHz | budget of the plan | from |
|---|---|---|---|
| TIA alone, 60 fF at tia_o | -0.28 dB | -1.5 dB | tia_core.toml row tia_share_1g5, extracted core |
| post-amplifier, pair gates to outputs | -0.96 dB | -1.0 dB | ac record postamp_1g5_rel_db, whole run |
| the whole chain | -3 dB at 1.661 GHz | -3 dB at 1.5 GHz | ac bw_high_ghz, whole run, extracted core |

The TIA's share is taken with a 60 fF stand-in at tia_o, where the post-amplifier presents about 98 fF,
so the two shares do not add exactly to the chain's. With L_G at -10 % the TIA alone reads -1.34 dB at
1.5 GHz on the schematic, so the chain keeps less margin there. signoff/akela_rx_margin.toml runs the whole
chain in CI at ss_cold and ss_hot with L_G at 18 and 22 nH (doc/margins.md): at 18 nH the high range reads
1.325 GHz at ss_cold, short of 1.5 GHz, so the plan's tolerance of -10 % on L_G is not met there.

## L_G from the equations and the sweep

The equations say L_G must bring the L_G C_G pair down to where the first pole's droop sits at ss_cold, about
2 GHz. A larger L_G raises the peaking at tt and ff_cold, which the always-on damping holds. The sweep
(`make lg-sweep`: `signoff sim` of signoff/lg_sweep/lg_sweep.toml with `--at lg_scale=...`, deck
benches/lg_sweep.sp, TIA core alone with 60 fF at tia_o, on the drawn core's extraction) scales the lg cell,
so L, R_Q for Q = 8 at 2 GHz and the spiral's 1.1 fF/nH at each end move together. It gives:

<!-- lg_sweep -->
Made by `make lg-sweep` on commit 415eeae: `signoff sim signoff/lg_sweep/lg_sweep.toml lg_sweep --at lg_scale=0.3,0.4,0.5,0.6,0.7,0.8,0.9,1.0 -j 2 --out build/lg_sweep`, 32 runs in 53 s. TIA core: extracted. Midband is 50 MHz; 'at 1.5 GHz' is the response there against midband.

| corner | L_G nH | high dBOhm | high BW GHz | high pk dB | high at 1.5 GHz dB | low dBOhm | low BW GHz | low pk dB | low at 1.5 GHz dB | step dB |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6.0 | 58.38 | 2.068 | 0.00 | -2.28 | 47.51 | 3.300 | 0.00 | -0.51 | 10.87 |
| tt | 8.0 | 58.38 | 3.087 | 0.10 | -1.88 | 47.51 | 3.218 | 0.00 | -0.40 | 10.87 |
| tt | 10.0 | 58.38 | 2.952 | 0.44 | -1.46 | 47.51 | 3.138 | 0.00 | -0.33 | 10.87 |
| tt | 12.0 | 58.38 | 2.799 | 0.76 | -1.03 | 47.51 | 3.073 | 0.00 | -0.29 | 10.87 |
| tt | 14.0 | 58.38 | 2.665 | 1.01 | -0.61 | 47.51 | 3.019 | 0.00 | -0.28 | 10.87 |
| tt | 16.0 | 58.38 | 2.549 | 1.21 | -0.20 | 47.51 | 2.974 | 0.00 | -0.27 | 10.87 |
| tt | 18.0 | 58.38 | 2.450 | 1.37 | 0.19 | 47.51 | 2.937 | 0.01 | -0.27 | 10.87 |
| tt | 20.0 | 58.38 | 2.364 | 1.49 | 0.56 | 47.51 | 2.906 | 0.02 | -0.28 | 10.87 |
| ss_cold | 6.0 | 58.53 | 1.246 | 0.00 | -4.35 | 49.73 | 2.279 | 0.01 | -1.01 | 8.80 |
| ss_cold | 8.0 | 58.53 | 1.314 | 0.00 | -3.88 | 49.73 | 2.569 | 0.06 | -0.55 | 8.80 |
| ss_cold | 10.0 | 58.53 | 1.408 | 0.00 | -3.37 | 49.73 | 2.629 | 0.16 | -0.11 | 8.80 |
| ss_cold | 12.0 | 58.53 | 1.559 | 0.00 | -2.82 | 49.73 | 2.587 | 0.37 | 0.28 | 8.80 |
| ss_cold | 14.0 | 58.53 | 1.947 | 0.00 | -2.24 | 49.73 | 2.521 | 0.66 | 0.63 | 8.80 |
| ss_cold | 16.0 | 58.53 | 2.246 | 0.00 | -1.62 | 49.73 | 2.453 | 0.94 | 0.93 | 8.80 |
| ss_cold | 18.0 | 58.53 | 2.223 | 0.00 | -0.96 | 49.73 | 2.389 | 1.19 | 1.17 | 8.80 |
| ss_cold | 20.0 | 58.53 | 2.166 | 0.22 | -0.28 | 49.73 | 2.331 | 1.39 | 1.36 | 8.80 |
| ss_hot | 6.0 | 58.98 | 1.399 | 0.00 | -3.34 | 48.62 | 2.776 | 0.00 | -0.75 | 10.36 |
| ss_hot | 8.0 | 58.98 | 1.541 | 0.00 | -2.89 | 48.62 | 2.824 | 0.00 | -0.47 | 10.36 |
| ss_hot | 10.0 | 58.98 | 1.851 | 0.00 | -2.41 | 48.62 | 2.774 | 0.00 | -0.24 | 10.36 |
| ss_hot | 12.0 | 58.98 | 2.410 | 0.00 | -1.91 | 48.62 | 2.707 | 0.05 | -0.08 | 10.36 |
| ss_hot | 14.0 | 58.98 | 2.415 | 0.02 | -1.38 | 48.62 | 2.642 | 0.14 | 0.05 | 10.36 |
| ss_hot | 16.0 | 58.98 | 2.348 | 0.31 | -0.83 | 48.62 | 2.583 | 0.23 | 0.13 | 10.36 |
| ss_hot | 18.0 | 58.98 | 2.271 | 0.69 | -0.27 | 48.62 | 2.531 | 0.29 | 0.18 | 10.36 |
| ss_hot | 20.0 | 58.98 | 2.197 | 1.07 | 0.29 | 48.62 | 2.486 | 0.35 | 0.21 | 10.36 |
| ff_cold | 6.0 | 57.61 | 3.522 | 0.16 | -1.96 | 46.51 | 3.608 | 0.00 | -0.47 | 11.10 |
| ff_cold | 8.0 | 57.61 | 3.289 | 0.33 | -1.61 | 46.51 | 3.517 | 0.00 | -0.43 | 11.10 |
| ff_cold | 10.0 | 57.61 | 3.071 | 0.44 | -1.26 | 46.51 | 3.449 | 0.00 | -0.42 | 11.10 |
| ff_cold | 12.0 | 57.61 | 2.894 | 0.50 | -0.94 | 46.51 | 3.399 | 0.00 | -0.42 | 11.10 |
| ff_cold | 14.0 | 57.61 | 2.751 | 0.54 | -0.65 | 46.51 | 3.360 | 0.00 | -0.42 | 11.10 |
| ff_cold | 16.0 | 57.61 | 2.633 | 0.56 | -0.38 | 46.51 | 3.329 | 0.00 | -0.43 | 11.10 |
| ff_cold | 18.0 | 57.61 | 2.534 | 0.57 | -0.16 | 46.51 | 3.304 | 0.00 | -0.44 | 11.10 |
| ff_cold | 20.0 | 57.61 | 2.450 | 0.57 | 0.03 | 46.51 | 3.283 | 0.00 | -0.45 | 11.10 |
<!-- /lg_sweep -->

doc/img/lg_sweep.png plots this table (`tools/plot_lg_sweep.py`).

**Chosen: L_G = 20 nH**, the top of the allowed range. The -3 dB figures of the sweep hide the shelf: at
ss_cold the bandwidth is 2.2 GHz from 16 nH up, while the response at 1.5 GHz improves from -1.62 dB at
16 nH to -0.28 dB at 20 nH, and that is the margin the chain needs once the post-amplifier's poles are added.
The cost is peaking on the TIA alone, 1.49 dB in the high range at tt and 1.39 dB in the low range at ss_cold;
on the whole chain the post-amplifier's poles take it down (the ac bench's peak_high and peak_low). With
L_G at -10 % and +10 % the whole chain is run by signoff/akela_rx_margin.toml in CI (doc/margins.md).

## Sizes and why (the same reasons stand as text in cells/tia_core.sch)

| device | size | why |
|---|---|---|
| MN1..MN7, MP1..MP7 | Wn 10u ng=4, Wp 20u ng=8, L 0.13u, one instance a unit | N = 7 gives G = 9.45 mS at ss_cold (>= 7 mS). N = 8 added C_G and C_L and lost 0.2 dB at 1.5 GHz at ss_cold. Wp = 2 Wn puts the trip point near mid-rail. Each unit has its own instance so that it draws its own mismatch. |
| RFH | rppd 2u x 6.4u, about 860 ohm | high-range feedback, about 57.9 dBOhm at tt; lower than the first core's 910 ohm so that ss_cold leaves its shelf (below) |
| MTGN, MTGP | 45u / 80u, ng=18/32 (2.5u fingers), at the tia_o end | range TG; the PMOS carries most of the current at ss_cold, so it is the wider half. Its bulk is on its own source node nl, in its own n-well, which halves its resistance at ss_cold. |
| CNWTG | cparasitic 24f | estimated n-well capacitance of MTGP, 0.3 fF per um |
| RFL | rppd 2u x 2.25u, about 320 ohm | with R_TG sets the step, 8.8 to 11.0 dB through the whole receiver |
| CFL | cmim 10u x 10u, about 150 fF | feedback zero across R_FL, low range only |
| MDP | 140u, ng=56, bulk on nd | low-range damping across L_G, on when hi = 0 |
| CNWD | cparasitic 42f | estimated n-well capacitance of MDP |
| RDL | rppd 4u x 0.5u, about 50 ohm | fixed part of the low-range damping |
| MDHN, MDHP | 20u / 14u, gates at vdd / vss, MDHP's bulk on nd2 | always-on damping; strong at tt and ff_cold, weak at ss_cold where the high range needs the L_G pair |
| RDH | rppd 1u x 0.5u, about 200 ohm | floor of the always-on damping |
| RHI, CHI | rppd 0.5u x 19.5u (about 10 kohm), cmim 8u x 8u (about 100 fF) | low-pass of the static range pin near 150 MHz |
| MIP, MIN | 4u / 2u, gates on hif | first range driver (hib) from vdd/vss; drives the range TG's NMOS |
| MILP, MILN | 8u / 4u | second range driver (hil); drives the range TG's PMOS and the low-range damping PMOS |
| MCLN, MCLP, MCBN, MCBP | 10u x 5u each, NMOS to vss and PMOS to vdd on hil and on hib | hold the drivers' outputs at AC ground in either range, so the off switches' overlap capacitance does not bridge R_F |
| MRN, MRP | one unit: 10u / 20u on vtia | replica at the main inverter's trip point |
| RR | rppd 1u x 7u, about 1.9 kohm | replica feedback; sets only DC and stability |
| CW0..CW4 | cparasitic 6, 6, 4, 2, 2 fF | estimated wire loads of g, tia_o, in, rg and rep_o (schematic only) |
| lg: L1, RQ | 20 nH, 31.42 ohm | L_G; RQ = 2 pi 2 GHz L/8 for Q = 8 at 2 GHz. Ideal elements, because the kit has no inductor model. |
| lg: CA, CB | cparasitic 22f each | estimated spiral-to-substrate capacitance, about 1.1 fF/nH at each end |
