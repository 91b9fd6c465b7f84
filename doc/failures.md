# Design failures met

Each entry: what failed, its cause, the fix. Schematic level, ngspice 45, the kit in $PDK_ROOT. The
runs named are scratch runs of the block benches (TIA alone, post-amplifier with offset loop, sequencer
alone) or `signoff sim signoff/akela_rx.toml BENCH --corner CORNER` on the whole receiver.

## TIA core and L_G

1. **Range TG at the planned 100 um per device cut the high range's bandwidth at ss_cold** from about
   2.8 to about 2.0 GHz (TIA alone). Cause: its off capacitance loads tia_o directly and `in` through RF_L.
   A narrower TG with its PMOS bulk at vdd let the ss_cold range step fall to about 7 dB (row: 8 to 12).
   Fix: the TG's PMOS bulk on its own source node (own n-well), which halves R_TG at ss_cold; then 60/60 um.
2. **The low range rang 4 to 6 dB at ss_cold** once L_G went to 18 nH for the high range's sake: the
   switched damping TG is weak at ss. Fix: self-bulk PMOS in the damping TG, 100/130 um.
3. **No TIA-alone setting reached the 2.3 GHz block target at ss_cold** (best 2.07 GHz; N from 5 to 11
   against L_G, a 240-point fixed-seed random search with four local searches, and an always-on TG with a
   cmim as an adaptive C_F, which was worse). Cause: about 350 fF at `in` (hand estimate), over twice the
   planned 150 fF, mostly the off switches. Open: the whole chain's bandwidth at ss_cold is reported by
   the ac bench in every CI run.
4. **A unit slip in a scratch L_G model** put 10 mF on `in` (spiral capacitance typed as L*1e6 for
   L*1e-6); the gain read -138 dB, which exposed it. Fix: 1.1 fF per nH at each end of the lumped model.

## Post-amplifier, bias, offset loop

5. **A single NMOS pair gave 7.8 dB at tt** (target 10 to 13 dB). Cause: output resistance at L = 0.13 um
   and the drains' capacitance on the outputs. Fix: two stages, the second biased from the first's higher
   output common mode with a saturated tail (as the second review of the plan suggested).
6. **vref from a PMOS diode sat at 0.30 V at tt and 0.46 V at ss_cold**, so the correction pair was off.
   Cause: long-L PMOS, and the finger-width clamp of item 8. Fix: an NMOS-diode vref fed by a PMOS mirror,
   which tracks the correction pair's threshold.
7. **A single-stage five-transistor OTA could not hold the offset loop at ss_cold**: 27 to 42 mV stayed at
   the output. Cause: with its input common mode near 0.85 V the tail node came within 0.1 V of the mirror's
   diode level and the input devices entered triode. Fix: input Vgs near 0.55 V and a second OTA stage.
8. **The kit's sg13_lv model counts only about 10 um of width per finger**: a 96 um PMOS with ng = 1 drew
   the same current per width as a 48 um one, with no warning. Fix: every finger at most 5 um wide.
9. **The offset loop oscillated after the fast window ended** (startup bench at tt: outp - outn swung +51,
   -42, +9, -88, +71 mV at 150 to 349 ns, growing; period near 100 ns), and the stability bench found a
   sharp resonance near 4.3 MHz in the integrator's own loop. Cause: the integrator's two-stage OTA was
   compensated by a small cap at its output to ground, and L = 2 um loads and second stage put about
   1.8 pF on its inner nodes: no phase margin in its own loop. Fix: Miller compensation (cmim about
   2.4 pF in series with an rppd nulling resistor of about 2.1 kOhm, above 1/gm of the second stage at
   every corner), L = 1 um loads and second stage, a shorter, wider input pair (20u/2u). Whole run:
   int_pm 75 to 88 deg at the four corners, no oscillation in start-up or wake-up.
10. **The mirrored bias currents missed their iref ratios**: at tt the integrator's tail read 44 uA for 50,
    the correction tail 310 to 410 uA for 450 (moving with the correction), the vref branch 107 uA for 100.
    Cause: L = 0.13 um output conductance with drains at different voltages, and the correction tail's
    drain at 0.21 V (triode). Fix: every iref mirror at L = 2 um (W/L = 4 per 50 uA), widths centred
    between the ss_cold and ff_cold drain voltages, vref raised to about 0.78 V and the correction pair
    widened to 30 um for the tail's drain room. Whole run: start-up within 5 % at every corner
    (148 to 211 ns).
11. **A cascode on the vref branch with its gate at vref was rejected**: it formed a self-biased loop that
    settled at zero current at ss_cold.
12. **The bias lines settled too slowly at ss_cold** (the correction tail at 92 % of its target at 349 ns):
    1 um pass TGs with mid-rail ends (Vgs near Vth) drove about 1.5 pF of L = 2 um gates. Fix: 1 kOhm
    rppd from the reference diode's gate, with iref and the lines clamped while asleep.
13. **Trimming the post-amplifier's current in its second stage alone cost 2.5 dB** (67.5 dBOhm at tt):
    that stage's gm follows its current. Fix: most of the saving in the first stage (narrower pair,
    larger loads): 2.94 mA at tt for 3.69 before, 69.87 dBOhm.
14. **The integrator's OTA had 4.6 mV of systematic offset at ss_hot**: its second stage's sink ran 8 %
    above the tail, at a different drain voltage. Fix: the sink narrowed to 7.4 um; 1.3 mV.

15. **The offset loop's fast mode settles with a time constant near 30 ns at tt**, against the plan's
    12 ns: the fast-mode resistor makes the integrator about 40 times faster, but the loop's bandwidth in
    fast mode is then set by the OTA and the post-amplifier. Open (no row binds it; wake-up meets its
    row): a smaller fast-mode resistor or a wider fast TG with a faster OTA is the next try.
16. **A spare inverter on pwr_on (MIPOP, MIPON) drove nothing in the offset-loop cell**, left from the
    first cut when the reset switches became PMOS gated by pwr_on itself. Removed.

## Sequencer

17. **The synchroniser collapsed to one stage**: the first RTL fed the counter from sync1, and Yosys removed
    the unused sync2. Fix: only sync2 feeds logic.
18. **Over the 350-transistor limit**: synchronous counters came to 398, 370 and 360 transistors (seven
    flops at 32 each, plus the increment and the compare). Fix: a ripple counter held in reset by sync2:
    334 transistors. Its bits 1 to 3 are clocks divided from the gated clock, which the flow's timing
    must be told when it is built.
19. **A free-running counter could be corrupted at the first clock edge** (found by reading the RTL,
    not in simulation): a reset-release hazard. Fix: the counter's reset comes from sync2.
20. **The done register's net merged into the ready port** in Yosys's output, so the generator refused
    to write the netlist. Fix: ready = pwr_on and done, a gate of its own.
21. **The Icarus bench saw X on done at the start**: the reset had no falling edge at time 0. Fix: the
    inputs start unknown and reset falls at 1 ns; ready is gated by pwr_on.
22. **Bench races**: en dropped on a clock edge gave a false "edge while asleep", and fork/join_any ended
    a wake early. Fix: stimulus changes away from clock edges; join_none with a fixed hold.

## Benches and measurement


23. **.nodeset did not hold the sequencer's done register at the operating point**: every small-signal bench
    found fast high where normal mode was set. Cause: ngspice's direct Newton does not converge on the kit's
    flops (even the sequencer alone), and the gmin stepping it falls back to drops .nodeset; the register
    then comes out cleared. An optran (transient operating point) honoured the nodeset but left the
    offset loop unsettled (outp - outn 258 mV and still moving). Fix: the benches hold the register's slave
    latch nodes with 1 kOhm to the wanted rails; at the solution these carry no current, and each post
    script fails the run unless fast and pwr_on sit within 5 % of the named rails.
24. **The noise sweep missed its upper limit**: a logarithmic sweep stops at the last point below 1.5 GHz
    (1.496 GHz), and the measure refused it. Fix: a linear sweep of 3000 points, 1 MHz to 1.5 GHz, whose
    integral the measure checks against ngspice's own within 2 %.
25. **A sharp resonance made the unwrapped phase a guess**: at 25 points a decade the integrator's loop
    phase jumped 208 deg between two points and the unwrap turned it the wrong way, reading 270 deg of phase
    margin. Fix: the margin measure refuses any sweep whose phase moves more than 60 deg between adjacent
    points; the stability bench sweeps 100 points a decade.
26. **The stability bench's post script printed nothing when one loop could not be measured**, so every
    stability row read "not measured". Fix: each loop's figure is printed on its own; a loop that cannot
    be measured prints no figure (its row fails) and its reason goes to post.log.
27. **The TIA's gain margin at ff_cold could not be measured**: up to 100 GHz the loop's phase stayed
    above -180 deg (lowest -167 deg high range, -175 deg low range, where |T| was -40.5 and -37.4 dB), so
    there was no phase crossover and no figure (no sentinel is printed). Fix: the stability sweep runs to
    1 THz, where the crossover is found: 44.4 dB (high) and 39.1 dB (low) at ff_cold. That crossover lies
    far above the models' characterised range; the figure says only that |T| is 40 dB down wherever the
    phase can reach -180 deg.
28. **link.py refused valid ss_cold data**: a guard required the preamble's crossing phases to cluster
    tightly (resultant at least 0.5), but at ss_cold the offset puts rising and falling crossings about
    140 ps apart. Fix: only a resultant below 0.1 (no defined phase) is refused; tests for split
    crossings (0 errors) and evenly spread ones (fails).
29. **The link bench missed its CI budget at 4 ps steps**: 13.1 core-minutes against 8. Fix: 10 ps steps,
    which gave the same eyes within 0.1 mV and 0 errors at tt; 7.05 core-minutes (doc/review.md, R11).
