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

### What set the bandwidth at ss_cold on the first core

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

## The second core

The first core left the chain at ss_cold on a flat shelf near -3 dB (-2.78 dB at 1.5 GHz), where the
loss of any element of the input network moved the -3 dB point by hundreds of megahertz: L_G at 18 nH
gave 1.325 GHz. Three changes take it off the shelf (doc/failures.md 68 to 71):

- The range and damping switches' gates are driven by two local inverters, and MOS capacitors hold the
  inverters' outputs (hil, hib) at AC ground. Without the capacitors, the off switches' overlap
  capacitance from tia_o, `in` and nd reached the gates and, through a driver's on-resistance, formed a
  capacitive path across R_F: 0.9 dB at 1.5 GHz at ss_cold against an ideal AC ground, of which the MOS
  capacitors win back 0.55 dB (schematic scratch runs).
- R_FH is 6.4u (about 860 ohm at tt, 910 before). The loop gain near 1.5 GHz is small at ss_cold, so the
  closed loop's pole follows R_F C_I there. The 0.55 dB of transimpedance given away comes back from the
  post-amplifier's output loads, 7.6 % longer than the servo's unit.
- On the drawn core `in` is pinned at R_FH's end with four cuts a level, the damping devices' contacts
  are split so that `in` to nd falls from 19.2 to 2.9 fF, and the wells on nd, nd2 and nl are 105.5,
  15.4 and 66.2 um2 (doc/wells.md adds their junctions).

The split of the response at 1.5 GHz against 50 MHz, high range, at ss_cold, in the clean-clone run of
748f0a8 (TIA core extracted):

| part | at 1.5 GHz | from |
|---|---|---|
| TIA alone, 60 fF at tia_o | -0.06 dB | tia_core.toml row tia_share_1g5 |
| post-amplifier, pair gates to outputs | -1.04 dB | ac record postamp_1g5_rel_db |
| the whole chain | -1.95 dB, -3 dB at 1.939 GHz | ac record resp_1g5_high_db and row bw_high |

The TIA's share is taken with a 60 fF stand-in at tia_o, where the post-amplifier presents about 98 fF
(measured on the first core), so the shares do not add exactly to the chain's. With the drawn n-wells'
junctions added (doc/wells.md) the chain reads -2.10 dB at 1.5 GHz and 1.877 GHz. With L_G at 18 and 22 nH the chain reads -2.55 and
-1.33 dB at 1.5 GHz and 1.694 and 1.981 GHz (signoff/akela_rx_margin.toml, doc/margins.md). The chain
still has little to spare at 1.5 GHz at ss_cold (0.05 dB inside the -2.0 dB we aimed at), and about half
of its loss there is the post-amplifier's: its second stage steps down by about 0.4 dB between 100 and
500 MHz, partly through the offset loop's correction pair.

## L_G from the equations and the sweep

The equations say L_G must bring the L_G C_G pair down to where the first pole's droop sits at ss_cold, about
2 GHz. A larger L_G raises the peaking at tt and ff_cold, which the always-on damping holds. The sweep
(`make lg-sweep`: `signoff sim` of signoff/lg_sweep/lg_sweep.toml with `--at lg_scale=...`, deck
benches/lg_sweep.sp, TIA core alone with 60 fF at tia_o, on the drawn core's extraction) scales the lg cell,
so L, R_Q for Q = 8 at 2 GHz and the spiral's 1.1 fF/nH at each end move together. It gives:

<!-- lg_sweep -->
Made by `make lg-sweep` on commit 1e0a344: `signoff sim signoff/lg_sweep/lg_sweep.toml lg_sweep --at lg_scale=0.3,0.4,0.5,0.6,0.7,0.8,0.9,1.0,1.1 -j 4 --out build/lg_sweep`, 36 runs in 32 s. TIA core: extracted. Midband is 50 MHz; 'at 1.5 GHz' is the response there against midband.

| corner | L_G nH | high dBOhm | high BW GHz | high pk dB | high at 1.5 GHz dB | low dBOhm | low BW GHz | low pk dB | low at 1.5 GHz dB | step dB |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6.0 | 57.85 | 2.316 | 0.00 | -2.15 | 47.00 | 3.487 | 0.00 | -0.42 | 10.85 |
| tt | 8.0 | 57.86 | 3.285 | 0.21 | -1.77 | 47.00 | 3.385 | 0.00 | -0.31 | 10.85 |
| tt | 10.0 | 57.86 | 3.116 | 0.56 | -1.38 | 47.00 | 3.296 | 0.00 | -0.25 | 10.85 |
| tt | 12.0 | 57.86 | 2.948 | 0.85 | -0.99 | 47.00 | 3.223 | 0.02 | -0.22 | 10.85 |
| tt | 14.0 | 57.86 | 2.803 | 1.08 | -0.60 | 47.00 | 3.165 | 0.03 | -0.20 | 10.85 |
| tt | 16.0 | 57.86 | 2.680 | 1.25 | -0.22 | 47.00 | 3.117 | 0.04 | -0.20 | 10.85 |
| tt | 18.0 | 57.86 | 2.574 | 1.39 | 0.15 | 47.00 | 3.078 | 0.05 | -0.21 | 10.85 |
| tt | 20.0 | 57.86 | 2.483 | 1.50 | 0.49 | 47.00 | 3.044 | 0.06 | -0.21 | 10.85 |
| tt | 22.0 | 57.86 | 2.403 | 1.59 | 0.81 | 47.00 | 3.015 | 0.07 | -0.22 | 10.85 |
| ss_cold | 6.0 | 57.96 | 1.306 | 0.00 | -3.93 | 49.24 | 2.509 | 0.01 | -0.80 | 8.71 |
| ss_cold | 8.0 | 57.96 | 1.387 | 0.00 | -3.47 | 49.24 | 2.784 | 0.06 | -0.35 | 8.71 |
| ss_cold | 10.0 | 57.96 | 1.504 | 0.00 | -2.99 | 49.25 | 2.804 | 0.19 | 0.07 | 8.71 |
| ss_cold | 12.0 | 57.96 | 1.712 | 0.00 | -2.47 | 49.25 | 2.742 | 0.47 | 0.46 | 8.71 |
| ss_cold | 14.0 | 57.96 | 2.346 | 0.00 | -1.92 | 49.25 | 2.666 | 0.80 | 0.80 | 8.71 |
| ss_cold | 16.0 | 57.96 | 2.427 | 0.00 | -1.33 | 49.25 | 2.590 | 1.09 | 1.09 | 8.71 |
| ss_cold | 18.0 | 57.96 | 2.374 | 0.11 | -0.71 | 49.25 | 2.521 | 1.33 | 1.33 | 8.71 |
| ss_cold | 20.0 | 57.96 | 2.303 | 0.53 | -0.06 | 49.25 | 2.458 | 1.53 | 1.52 | 8.71 |
| ss_cold | 22.0 | 57.96 | 2.232 | 1.08 | 0.62 | 49.25 | 2.402 | 1.68 | 1.67 | 8.71 |
| ss_hot | 6.0 | 58.44 | 1.477 | 0.00 | -3.07 | 48.12 | 3.022 | 0.00 | -0.60 | 10.32 |
| ss_hot | 8.0 | 58.44 | 1.655 | 0.00 | -2.64 | 48.12 | 3.025 | 0.00 | -0.33 | 10.32 |
| ss_hot | 10.0 | 58.44 | 2.191 | 0.00 | -2.19 | 48.12 | 2.952 | 0.02 | -0.11 | 10.32 |
| ss_hot | 12.0 | 58.44 | 2.623 | 0.00 | -1.72 | 48.12 | 2.872 | 0.10 | 0.05 | 10.32 |
| ss_hot | 14.0 | 58.44 | 2.577 | 0.18 | -1.23 | 48.12 | 2.798 | 0.21 | 0.17 | 10.32 |
| ss_hot | 16.0 | 58.44 | 2.491 | 0.56 | -0.71 | 48.12 | 2.734 | 0.29 | 0.25 | 10.32 |
| ss_hot | 18.0 | 58.44 | 2.404 | 0.96 | -0.19 | 48.12 | 2.677 | 0.36 | 0.30 | 10.32 |
| ss_hot | 20.0 | 58.44 | 2.321 | 1.35 | 0.35 | 48.12 | 2.628 | 0.41 | 0.33 | 10.32 |
| ss_hot | 22.0 | 58.44 | 2.246 | 1.70 | 0.88 | 48.12 | 2.584 | 0.44 | 0.34 | 10.32 |
| ff_cold | 6.0 | 57.09 | 3.726 | 0.21 | -1.83 | 46.00 | 3.737 | 0.00 | -0.38 | 11.09 |
| ff_cold | 8.0 | 57.09 | 3.454 | 0.35 | -1.50 | 46.00 | 3.638 | 0.00 | -0.34 | 11.09 |
| ff_cold | 10.0 | 57.09 | 3.218 | 0.42 | -1.18 | 46.00 | 3.567 | 0.00 | -0.33 | 11.09 |
| ff_cold | 12.0 | 57.09 | 3.030 | 0.47 | -0.88 | 46.00 | 3.514 | 0.00 | -0.34 | 11.09 |
| ff_cold | 14.0 | 57.09 | 2.878 | 0.49 | -0.60 | 46.00 | 3.474 | 0.01 | -0.34 | 11.09 |
| ff_cold | 16.0 | 57.09 | 2.754 | 0.51 | -0.36 | 46.00 | 3.442 | 0.01 | -0.35 | 11.09 |
| ff_cold | 18.0 | 57.09 | 2.649 | 0.52 | -0.14 | 46.00 | 3.416 | 0.01 | -0.36 | 11.09 |
| ff_cold | 20.0 | 57.09 | 2.561 | 0.52 | 0.04 | 46.00 | 3.395 | 0.01 | -0.37 | 11.09 |
| ff_cold | 22.0 | 57.09 | 2.485 | 0.53 | 0.18 | 46.00 | 3.377 | 0.02 | -0.38 | 11.09 |
<!-- /lg_sweep -->

doc/img/lg_sweep.png plots this table (`tools/plot_lg_sweep.py`).

**Chosen: L_G = 20 nH**, the top of the allowed range. The -3 dB figures of the sweep hide the shelf: at
ss_cold the bandwidth is 2.3 GHz or more from 14 nH up, while the response at 1.5 GHz improves from -1.33 dB
at 16 nH to -0.06 dB at 20 nH, and that is the margin the chain needs once the post-amplifier's poles are
added. The cost is peaking on the TIA alone, 1.50 dB in the high range at tt and 1.52 dB in the low range at
ss_cold; on the whole chain the post-amplifier's poles take it down (the ac bench's peak_high and
peak_low). The sweep runs to 22 nH, the top of L_G's tolerance, where the TIA alone peaks 1.59 dB at tt.
With L_G at -10 % and +10 % the whole chain is run by signoff/akela_rx_margin.toml in CI (doc/margins.md).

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
