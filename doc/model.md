# Model of the receiver

The model (model/) describes the receiver with the equations below, and every parameter of those
equations is measured at the same corner by a small block deck in model/decks/. The command bench
`model` (`python3 -m model.bench`, in signoff/akela_rx.toml) runs the block decks and the whole chain's
high-range ac in its run folder, builds the model from what the decks printed, and compares the two
bandwidths. It fails, printing no figure, when a deck fails or a value is missing.

## Equations

### The L_G loop

The loop is solved as a nodal admittance matrix at every frequency, with the current of light injected
at the photodiode's node:

    Z_T(s) = [Y(s)^-1](tia_o, light)

    Y(s) = Y_PD(s) + Y_LG(s) + G_core + s C_core + Y_bias(s) + Y_hi(s) + Y_PA(s)

The nodes are light, in, g, tia_o (which is fb), nl, vtia, hi, nd, nd2 and hib. Each term stamps its own
elements:

- Y_PD: the photodiode (100 fF from light to ground, 50 ohm from light to in) and the pad (50 fF at in).
- Y_LG: L_G in series with its loss R_Q from in to g, and the spiral's capacitance at each end.
- G_core + s C_core: the drawn core's 9 x 9 matrix at in, g, tia_o, nl, vtia, hi, nd, nd2 and hib. It
  holds the inverter's gm (the part of G that is not reciprocal, from g to tia_o), its gds and
  capacitances, R_F from in to tia_o, R_FL from in to nl, the range TG from nl to tia_o, the always-on
  damping TG from in to nd2 with its rppd from nd2 to g, the low-range damping PMOS from in to nd with its
  rppd from nd to g, the hi_b inverter, and the extracted wiring between them. Each branch is a
  conductance and a capacitance, taken at 1 GHz.
- Y_bias: what vtia sees in the bias block (the header and the decap), G + sC.
- Y_hi: the output admittance of the range driver, the bench's kit buffer. In the high range it matters,
  because the off low-range damping PMOS ties hi to nd, and so to the L_G tank node g, through its gate.
- Y_PA: the post-amplifier's input (the pair's gate through C_S, with its Miller part), G + sC at 1 GHz.

### Post-amplifier and offset loop

    A_PA(s) = s / (s + w_hp) * N(s) / D(s)

N(s) has two zeros and D(s) three poles, with D(0) = 1. They are fitted to the post-amplifier's own
response from 50 MHz to 12 GHz, magnitude and phase, by linear least squares on N - H D = 0 with each
point weighted by 1/|D| of the previous round (Sanathanan and Koerner, six rounds). At tt the fit holds a
doublet near 220 MHz (the second stage's 0.3 dB shelf), a pole at 4.2 GHz, one at 13.5 GHz and a
right-half-plane zero near 27 GHz. The offset loop's high-pass
corner w_hp is the frequency below midband at which the post-amplifier with its loop closed falls 3 dB.
The chain is

    H(s) = Z_T(s) A_PA(s)

and bandwidth and peaking are read from |H| with benches/measure.py, as the ac bench reads the
transistors.

### Noise

Each source's density is carried to the output, and the sum is referred to the input by |H|:

    S_out(f) = |A_PA|^2 sum_k |T_k(f)|^2 S_k(f) + S_PA(f) + S_shift(f)

    i_n = sqrt( integral over 1 MHz to 1.5 GHz of S_out / |H|^2 df )

T_k is the loop's transfer from source k to tia_o, from the transposed nodal matrix. The sources are:

| source | density | placed |
|---|---|---|
| R_F, R_FL and the range TG | 4kT G of each branch | across the branch |
| damping TGs and their rppd | 4kT G of each branch | across the branch |
| L_G's loss | 4kT R_Q / \|R_Q + sL_G\|^2 | from in to g |
| the photodiode's 50 ohm | 4kT / 50 ohm | from light to in |
| the inverter's channel | measured short-circuit current density at tia_o, less 4kT G of the feedback between in and tia_o | at tia_o |
| the post-amplifier, its reference side with the replica, correction pair and integrator | measured at the output | at the output |
| the level shifters (both PMOS sources and both R_S) | measured at the output, per device | at the output |

An off switch reads a few uS either way, and its branch adds no noise. R_F and the range TG close on
tia_o inside the drawn core, so the noise deck's short at tia_o, with `in` at AC ground, also carries
their thermal current. The model takes 4kT (G_F + G_FL G_TG / (G_FL + G_TG)) back out of the measured
density before placing the channel, so the feedback is counted once, as its own branches.

### Offset

The loop holds outp - outn at the integrator's input offset, so the residual offset's sigma is that of
the integrator's NMOS pair (MI1, MI2) and PMOS mirror loads (ML1, ML2), each pair drawn apart:

    sigma = sqrt(2) sqrt( (A_VTn / sqrt(WL_n))^2 + (A_VTp / sqrt(WL_p) * gm_p / gm_n)^2
                          + (A_bn^2 / WL_n + A_bp^2 / WL_p) (I_D / gm_n)^2 )

A_VT and A_b (threshold and current factor, per square root of um^2) are read from the kit's ngspice
mismatch library (sg13g2_moslv_mismatch.lib), and W, L, gm and I_D from the integrator's devices at the
post-amplifier deck's operating point. No mismatch simulation is run for it.

### Eye

The light is one period of PRBS-7 at 2.5 Gb/s (benches/link.py's sequence), 0 or 40 uA with 40 ps
edges, 32 samples a bit. Its steady-state response is the periodic convolution with H (by FFT; the
offset loop removes the mean). Twenty periods are laid end to end and Gaussian noise is added, shaped
in the frequency domain to S_out(f) with a fixed seed. At every sampling instant over one period, the
opening is the lowest sample of a one less the highest sample of a zero, and the swing is the mean of
the ones less the mean of the zeros. eye_pct is 100 x opening / swing at the instant where the opening
is largest. The bench draws eye_high.png and eye_low.png in its run folder; tools/model_plots.py copies
those of a tt run, with model_ac.png, to doc/img/.

## Parameters and the decks that measure them

Each deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so it runs on the corner's models and on the
extracted core. The receiver's analog blocks are wired as in the top level by model/decks/blocks.spice,
with every net between two blocks brought out on both sides. A deck joins the two sides with 1 kH, which
carries the DC and is open at the measuring frequencies, so every block sits at the receiver's own
operating point (20 uA of average light, normal mode) while each side is driven on its own.

| deck | measures | model parameters |
|---|---|---|
| core.sp | S parameters of the core's nine nets at 1 GHz, both ranges; operating point | G_core, C_core: gm, gds, C_G, C_gd, C_L, R_F, R_FL, the range TG's on-resistance, the damping branches |
| bias.sp | S parameters of the bias block's vtia and of the range driver's output at 1 GHz, both ranges | Y_bias, Y_hi |
| lg.sp | S parameters of the lg cell at 1 GHz | L_G, R_Q, the spiral's capacitances |
| postamp.sp | the post-amplifier's response from its input (ac, 10 kHz to 20 GHz, offset loop closed), its input admittance, each stage's gain; the integrator's devices at the operating point | N, D, w_hp, Y_PA, the offset's gm, I_D, W, L |
| noise.sp | .noise: the inverter's short-circuit current at tia_o with in and g at AC ground; the post-amplifier's output with its input at AC ground, per device | S_inverter, S_PA, S_shift |
| chain.sp | the whole receiver, high range, as benches/ac.sp | the transistors' bandwidth for bw_err_pct |

model/spice.py turns S into Y. ngspice 45 does not return from an sp analysis with ten ports or more,
hence the separate bias deck.

## Results

Runs: the model bench in the clean-clone `.ci/run` of commit de121bf (`signoff run
signoff/akela_rx.toml`, SIGNOFF PASS). The transistors' bandwidth is the chain deck's in the same run, and
their other figures are that run's ac, noise and wake rows (the offset's sigma from the wake bench's 10
mismatch samples a corner). Every figure is on the extracted core.

| figure | unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| bw_high, model | GHz | 2.000 | 1.647 | 1.874 | 1.927 |
| bw_high, transistors (chain deck) | GHz | 1.983 | 1.562 | 1.863 | 1.924 |
| bw_err_pct (row model_bw, at most 10) | % | 0.848 | 5.425 | 0.573 | 0.149 |
| zt_high, model / transistors | dBOhm | 68.36 / 68.39 | 69.33 / 69.37 | 69.49 / 69.53 | 67.40 / 67.42 |
| step, model / transistors | dB | 10.82 / 10.82 | 8.90 / 8.90 | 10.37 / 10.36 | 11.02 / 11.01 |
| bw_low, model / transistors | GHz | 1.899 / 1.880 | 1.851 / 1.847 | 1.879 / 1.853 | 2.006 / 1.993 |
| peak_high and peak_low, model | dB | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| irn_high, model / transistors | nA | 325.6 / 341.2 | 334.1 / 354.4 | 346.2 / 363.1 | 325.9 / 342.9 |
| irn_low, model | nA | 938 | 750 | 890 | 981 |
| eye_pct, high range (stretch row, at least 60) | % | 90.95 | 91.62 | 91.69 | 91.58 |
| eye, low range, model | % | 78.7 | 79.4 | 79.9 | 76.7 |
| offset sigma, model / mismatch samples | mV | 1.02 / 0.92 | 1.02 / 0.75 | 1.05 / 0.79 | 1.01 / 0.86 |

The model takes the post-amplifier as measured at the operating point that its gain servo sets, so the
servo itself is not a term of the model; its loop is a row of the stability bench (stab_servo_pm).

The offset's sigma from 10 samples is itself uncertain by about a quarter, and it also holds the charge
that the fast-to-normal switch injects, which the model leaves out.

The model reads 4.6 to 5.7 % below the noise bench at every corner.

ss_cold is the hardest corner for the comparison: from 1 to 2 GHz the response lies on a shelf near -2 to
-3 dB, so 0.1 dB of error there moves the -3 dB point by about 4 %.

![model and transistors, high range](img/model_ac.png)

![eye, high range](img/model_eye_high.png)

![eye, low range](img/model_eye_low.png)

The plots are generated from the tt run by tools/model_plots.py; they are not edited by hand.

## Run time

The bench's command takes about one core-minute at a corner: 58, 61, 58 and 52 s of wall time at tt,
ss_cold, ss_hot and ff_cold, two runs sharing the machine, and each whole `signoff sim` with the core's
extraction 52 to 62 s of CPU. At tt the core deck (two operating points and two sp analyses) took 16 s,
the chain deck 12 s, the noise deck 12 s, the bias and post-amplifier decks 6 s each and the Python
model 5 s.

## What the model leaves out

- Frequency dependence inside a branch: each of the core's branches, the bias block's and the range
  driver's admittance and the post-amplifier's input are G + sC at 1 GHz. Internal nodes of the rppd and
  the devices' gate resistance are folded into them.
- The post-amplifier below 50 MHz: the level shifter's R_S C_S corner near 16 MHz and the integrator's
  feed-through above its unity frequency. The fitted response is about 0.1 dB high at 10 MHz.
- The post-amplifier's noise is measured with its input at AC ground, not on the TIA's output impedance,
  and the bias block's noise is left out (the header's lies in the inverter's measured channel noise).
- Large signals: the eye is linear, with no limiting, so it does not show the slicer's or the
  post-amplifier's compression.
- The offset: the charge injected when fast falls, residual settling, and the mismatch of every device
  but the integrator's input pair and loads.

## The planted fault finger_width

tests/faults/finger_width.patch types the unit NMOS width of the TIA's inverters as 1u for 10u, in
cells/tia_core.sch (the seven main units and the replica) and in layout/tia_core.py, so each finger is
0.25 um wide. The patch also gives the layout script the drawing of a narrow finger, at the top of a slot
as high as the PMOS finger and next to the gate bar, so that both inverter rows keep one grid and the
patched core still passes LVS (its DRC fails: a 0.25 um finger cannot hold a contact with its enclosure). Model figures at tt, on a scratch copy of this
tree with the patch applied (`make netlist seq layout`, then the model and ac benches at tt):

| figure | unit | without | with the patch |
|---|---|---|---|
| gm, 7 units | mS | 30.95 | 7.49 |
| r | ohm | 559 | 2327 |
| tia_o at the operating point | V | 0.590 | 0.727 |
| model zt_high | dBOhm | 67.56 | 66.47 |
| model bw_high | GHz | 2.015 | 1.534 |
| model irn_high | nA | 319 | 402 |
| model step | dB | 10.82 | 14.69 |
| model eye, low range | % | 79.0 | 56.6 |
| bw_err_pct | % | 0.445 | 1.951 |
| transistors' step (ac) | dB | 10.81 | 14.70 |

The model follows the transistors, because its block decks read the same netlist, so model_bw does not
catch the bug. The range step does: with the patch the ac bench reads 14.70 dB at tt, and the fault's own
run under signoff (spec:gain_step alone) read 6.0 to 21.9 dB, outside 8 to 12 dB at all four corners.
gain_high still passes at tt (66.55 dBOhm).
