# Design failures met

Each entry: what failed, its cause, the fix. ngspice 45, the kit in $PDK_ROOT. Entries 1 to 29 are from
the first integration, on the schematic. Entries 30 onwards are from closing the corners and drawing the
TIA core; the layout entries are on the extracted core. The runs named are scratch runs of the block
benches (TIA alone, post-amplifier with offset loop, sequencer alone) or
`signoff sim signoff/akela_rx.toml BENCH --corner CORNER` on the whole receiver.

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
    which gave the same eyes within 0.1 mV and 0 errors at tt; 7.05 core-minutes (doc/design_review.rst, R11).

## Closing the corners

The three rows that the first integration missed at the slow corners (gain_high, gain_step and bw_high)
were closed in three recorded attempts:

- Attempt 1 (entries 30 to 33) reworked the TIA's input node and L_G. On the first post-amplifier it gave
  1.90 GHz at ss_cold, but gain_high stayed at 63.9 dBOhm and the step at 7.8 dB.
- Attempt 2 (entries 34 to 37) replaced the post-amplifier's input with a level shift. It met all three
  rows, but wake-up failed at ss_cold.
- Attempt 3 (entries 38 and 39) matched the reference shifter and sped up the offset loop's fast mode.

30. **The range TG's far side was twice the estimate.** Estimated at 60 fF, it measured about 110 fF to
    ground at `in`: junctions, overlap and the n-well of nl, seen through R_FL. The range TG alone cost
    1.5 dB at 1.5 GHz at ss_cold on the TIA alone, and the damping another 0.5 dB. A 30/30 um TG met the
    plan's 90 fF switch budget but gave a 6.3 dB step at ss_cold. Fix: none that keeps the step. The TG
    stays, as 45/80 um (PMOS wider, since it carries the current at ss_cold).
31. **The low-range damping's NMOS put about 50 fF on `in`**, its drain junction to substrate. Fix: the PMOS
    alone (140 um, bulk on nd), whose junction at `in` faces its own well, which reaches g through RDL and
    so sits across L_G.
32. **Moving the range TG's n-well from nl to tia_o cost bandwidth.** It saved 30 fF at `in` and lost
    0.3 dB at 1.5 GHz at ss_cold, because at ss_cold the inverters' output resistance is 2 kOhm and tia_o
    is the more sensitive node. Reverted.
33. **The plan's C_I budget (280 fF, switches at most 90 fF) is not met.** The core puts 173 to 196 fF on
    `in` to ground (scratch input-admittance runs, doc/design-equations.md), so C_I is about 350 fF. The
    bandwidth that the budget served was recovered instead by L_G at 20 nH and R_FH at 910 ohm: the TIA
    alone reads -0.63 dB at 1.5 GHz at ss_cold on the schematic (the plan's share: -1.5 dB).
34. **With L_G at -10 % (18 nH) the high range at ss_cold misses 1.5 GHz.** On the first post-amplifier it
    read 1.29 GHz. On this design (then make lg-tol, extracted core; now signoff/akela_rx_margin.toml, doc/margins.md) it reads 1.36 GHz at
    ss_cold and 1.83 GHz at ss_hot; at +10 % (22 nH) 1.84 and 1.90 GHz. Cause: at ss_cold the TIA alone
    droops onto a shelf near -1.3 dB at 18 nH, and the post-amplifier's -1 dB at 1.5 GHz takes the chain
    under. Open: the plan's tolerance budget is not met; the rows hold at the nominal L_G. More margin
    would need a lower R_FH with more post-amplifier gain, or less capacitance at tia_o.
35. **The post-amplifier's first stage had no headroom at ss_cold** (tail at 8.5 mV, gain 0.2 dB). Fix:
    the plan's level shift. A PMOS source pushes I_S = 175 uA through R_S = 1.07 kOhm into tia_o, with
    C_S = 5 pF across R_S. Both pairs then run with saturated tails (176 and 183 mV at ss_cold in the whole run), and the
    post-amplifier gives 9.2 to 9.6 dB at tt, ss_cold and ff_cold and 7.8 dB at ss_hot.
36. **The post-amplifier loads tia_o with about 98 fF** (52 fF of pair gate, mostly overlap, and 25 fF of
    C_S's bottom plate), so tia_o carries about 175 fF against the plan's 130 fF. A cascode on the first
    pair did not help (the overlap dominates) and took its tail to 144 mV. Open: no row misses on it.
37. **The shifters' noise is 80 to 101 nA** input-referred against the plan's 60 nA (105 to 118 nA before
    the reference side got the signal side's source and R_S). The PMOS sources dominate. noise_high stays
    inside its row (the whole run's figures are in the README).
38. **Wake-up failed at ss_cold with the level shift** (10.8 mV still at 300 ns). Cause: the reference
    side shifted with I_S/7 through 7 R_S into C_REF and settled later than the signal side, whose gate
    follows tia_o through C_S. The gates differed by tens of millivolts for 30 to 50 ns, the fast loop hit
    the correction pair's limit, and the slow normal-mode loop could not finish. Fix: the reference side
    gets the signal side's source and R_S (I_S into R_S), and an NMOS sink (MSK) takes 6/7 of I_S from the
    replica's output, so the replica still absorbs I_S/7. A review of this change (by reading) found that
    the reference shift now builds up faster than the signal side's (2 ns against 5.4 ns) and gives a
    wrong-way kick of about 60 mV at the gates for a few nanoseconds. The wake bench at ss_cold then read
    277 ns: the kick was small, and the fast loop itself was too slow.
39. **The offset loop's fast mode was too slow** (time constant about 70 ns at ss_cold after entry 38, 30 ns
    at tt in the first integration, against the plan's 12 ns). Cause: the fast path's TG (1 and 2 um) sat
    near mid-rail at ss_cold and added kilohms to the 5.5-square fast resistor. Fix: 4/8 um TG and 2.2
    squares. Wake-up: 126.1 ns at tt and 126.5 ns at ss_cold, with 0.3 mV left at 300 ns. Adding a 5 pF
    cmim across the reference R_S as well (the review's other suggestion) stopped ngspice's operating
    point at ss_cold and was not kept.

## TIA core layout

40. **The extraction lost a third of the bandwidth at tt and 40 % at ss_cold** (first drawing: 1.32 GHz at
    tt against 1.96 on the schematic). Cause: a wide Metal3 g sheet beside tia_o's Metal3 (24.5 fF from g
    to tia_o, multiplied by the inverter's gain) and 35 fF of g to the supplies. Fix: g on Metal2 along
    the rows with narrow bridges, sources strapped between gate and drain.
41. **The extraction still lost 40 % at ss_cold** (1.18 against 2.00 GHz). Cause: the kit cells' full-height
    Metal1 source and drain columns. In the open range TG, fb and nl columns faced each other for 125 um,
    17 fF in all, which acts as a feedback capacitor across R_FH (nl follows `in` through R_FL and CFL).
    In the inverters the same columns put 37 fF from tia_o to the supplies. Fix: each finger keeps its
    contacts only at opposite ends, fb and nl leave on opposite sides, tia_o on a Metal5 line. fb to nl is
    now 1.8 fF, and the receiver reads 1.91 GHz at ss_cold on the extraction. The cut-back contacts add
    source and drain resistance, which a C-only extraction does not show; it was not simulated.
42. **Longer TG fingers changed the device.** Half as many 5 um fingers shortened fb's strap, but moved R_TG
    at ss_cold (step 7.83 to 8.28 dB) away from the schematic's. Fix: the schematic's 2.5 um fingers, in two
    mirrored rows that share one fb strap.
43. **LVS refused the n-well estimates** (cparasitic in the schematic, ideal elements to LVS). They were
    removed with the wire-load estimates. Magic's extraction does not give the wells' junctions back
    (1.6 fF at nd and 3.5 fF at nl, against estimates of 42 and 24 fF), so the extracted core lacks about
    20 fF at nl, which reaches `in` through R_FL.
44. **DRC and LVS slips while drawing**: two PMOS wells on different nets at 3 um broke NBL.c (now 4 um); the
    CFL top-plate tab stuck out of its TopMetal1 (TM1.a); leftover Metal1 pin shapes of the flattened cells
    (Pin.e) and contacts without a Metal1 end cap (M1.c1); a via stack of nl landed on the `in` track and
    shorted them (LVS). Each was fixed in the script.

## Found by the whole run of the revised receiver

45. **Power-down current at ff_cold, 100 C was 21.8 uA** (row 10). Cause: the second stage's 620 um tail
    leaked 15.8 uA: asleep, the first stage carries no current, so its outputs sat at vdd, the second pair
    was on and the tail saw the full supply. Its leakage scaled with width, not length (310 um at 0.5 um:
    8.0 uA; 620 um at 1 um: 14.0 uA). Fix: a PMOS header (MHL) on the first stage's loads and two small
    clamps pull that stage's outputs low while asleep, so the second pair is off and the tail's drain
    falls. pdown at ff_cold, 100 C: 5.66 uA.
46. **Start-up missed at ss_cold and ss_hot**: the integrator's tail settled at 46.7 and 47.1 uA against
    50 uA within 5 %. Cause: the post-amplifier's output common mode fell from about 0.84 to 0.73 V at
    ss_cold, so the integrator's tail node and its mirror's drain sat lower. Fix: the tail 3 % wider
    (8.15 um), and the second stage's sink with it (7.62 um) to keep the OTA's balance. Start-up: 223.6 ns
    at ss_cold, 153.7 ns at ss_hot.
47. **The wake bench's operating point failed** at ss_cold on one mismatch sample of the whole run, and on
    the nominal run once the header of entry 45 was in ("timestep too small" in the transient operating
    point, the photodiode node at NaN). Cause: asleep, the TIA's nodes (in, g, tia_o, nl, nd) hang between
    off devices and resistors, with no path to a rail. Fix: ngspice's rshunt option, 1 TOhm from every
    node to ground (about 2 nA in all at 1 V), in the configurations' [spice] options.
48. **At the crossed corner ss, 1.08 V, 0 C with bcs passives the high-range gain is 63.54 dBOhm** (row
    66; then make crossed, schematic core; now signoff/akela_rx_margin.toml, doc/margins.md). Cause: R_FH and every post-amplifier load
    are rppd and fall 10 % together while the devices are slow, and the first stage's tail is at 152 mV,
    so the post-amplifier gives 6.9 dB there against 9.6 dB at ss_cold. Not mended in this step; it stands
    in signoff/pending as crossed_gain_ss_bcs. Two other crossings sit at their limits: gain_high 66.0
    dBOhm at ff, 1.08 V, 100 C, and bw_high 1.507 GHz at ff, 1.32 V, 0 C with wcs passives. Every other
    figure of the crossed runs meets its row. Mended later by the post-amplifier's gain servo (60 to
    65): 67.1 dBOhm there, and the row left signoff/pending.


## The sequencer through the stock flow

49. **The stock power grid did not fit** a core at 30 % utilisation (PDN-0185: 40.8 um of width for
    the TopMetal1 straps at a 13.6 um offset). Fix: CORE_UTILIZATION = 10 in flow/config.mk, a die of
    106 um square.
50. **The clock tree builder crashed** (signal 11 in checkFanoutPreamble) with the counter's divided
    clocks declared on the inverters after bits 0 to 2. Cause: the flow's CTS step first clones each
    clock inverter for every one of its loads (repair_clock_inverters), and these inverters also feed
    their own bit's D pin, so the pins that the clocks were declared on were deleted. Fix: each
    divided clock sits on the clock pin of the counter register that it drives.
51. **Hold repair put 12 delay cells on sync2**, in front of the counter's clears (6.7 ns at the
    slow corner on the way to bit 1). Cause: a removal check of sync2's release at bits 1 to 3
    against a divided-clock edge at the same gated edge, which cannot occur because cnt[0] has to
    rise and fall first. Fix: a hold false path from the sync2 register to the RESET_B pins of bits
    1 to 3, with its reason in the SDC. The removal check at bit 0 stays (0.23 ns of slack at the
    fast corner).

## The model

Entries 52 to 54 compare the model bench's high-range bandwidth (model/, `signoff sim
signoff/akela_rx.toml model --corner CORNER`) with the transistors' (its chain deck, the receiver as
benches/ac.sp runs it, on the extracted core); row model_bw allows 10 %.

52. **The first composition read 2.23 GHz against 2.006 GHz at tt** (11 %). Cause: it took the range
    control hi as an AC ground. The bench drives hi from a kit buffer with about 2 kOhm of output
    resistance, and in the high range the low-range damping PMOS (140 um, off) ties hi to nd and so to
    g through its gate capacitance; a loaded hi adds a series RC at the L_G tank node. A scratch deck with
    hi from an ideal source read 2.20 GHz, with the buffer 2.006 GHz. Fix: hi is a port of the core deck,
    and the buffer's own output admittance is measured and stamped at it.
53. **Two real poles did not describe the post-amplifier** (model 2.173 GHz against 2.006 at tt, 8.3 %).
    Cause: the second stage has a pole-zero doublet near 250 MHz, a 0.3 dB shelf that two poles fitted
    up to 6 GHz cannot follow, so the fitted response was 0.3 to 1.2 dB high from 0.5 to 3 GHz. Fix: a
    rational fit with two zeros and three poles (Sanathanan and Koerner), within 0.02 dB up to 4 GHz.
54. **The model missed ss_cold by 11.8 %** (1.857 against 1.661 GHz; tt 2.0 %, ss_hot 2.7 %, ff_cold
    1.0 %). Cause: the core deck's ports were in, g, tia_o, fb, nl, vtia and hi, and the matrix is taken
    as G + jwC at 1 GHz. The damping switches' inner nodes nd and nd2 (between each TG and its rppd) and
    hib are RC sections whose conductance at g rises with frequency (0.54 to 0.88 mS from 0.1 to 3 GHz at
    ss_cold), which one frequency holds constant. At ss_cold the response lies on a shelf near -2 dB from
    1 to 2 GHz, so the 0.2 to 0.5 dB this left from 1.6 to 2 GHz moved the -3 dB point by 12 %. The core's
    matrix taken at every frequency met the chain within 0.1 dB, which located the cause. Fix: nd, nd2 and hib are
    ports of their own, and fb is joined to tia_o as in the top level to make room, because ngspice 45
    does not return from an sp analysis with ten or more ports; the bias block's and the range driver's
    admittances moved to model/decks/bias.sp for the same reason. ss_cold: 4.3 %, the other corners
    under 0.5 %.

## CI time

55. **CI took 71 minutes against its aim of 30** once every row ran on the extracted core (4284 s on
    8 cores). Cause: at reltol 1e-4 a wake run took 6.7 core-minutes, a link run 23 and a start-up run 8,
    and a sign-off holds 44 wake runs (four corners and 40 mismatch samples). Neither the extraction nor
    the step limit was the cost: with the step limit at 100 ps instead of 20 ps, wake still took 3.5
    minutes, and with reltol 1e-3 it took 1.8 at either limit. Fix: the transient benches set reltol
    1e-3 in their own decks (wake and start-up at 100 ps steps, link at 20 ps), after a comparison at tt
    against the old settings: wake-up 126.17 against 126.13 ns with the same residual offset, settling
    223.3 against 223.2 ns, and the link's sampled eye within 0.3 mV and its decision phase within 2 ps.
    A second step of 40 ps for link saved another quarter but moved the eye by 1 mV, so it was not taken.

## The input range

56. **At the ends of the input range the link bench makes bit errors** (make input-range, extracted
    core, doc/input_range.md). No row of the specification sets an input range, so no row is missed.
    The causes below are read from the runs' link.dat.
    - Low end: the low range makes 9 errors at tt and 31 at ss_cold at 5 uA OMA, and the high range
      has no defined preamble phase at 1.25 uA (tt) and 2.5 uA (ss_cold). Cause: the offset left at
      the slicer. At 5 uA the low range's outp - outn averages -1.6 mV (tt) and -2.2 mV (ss_cold)
      over the measured preamble and -0.5 and -0.8 mV over the data, against a swing of about 4 mV,
      and every error is a one read as a zero. At tt the high range's noise-limited end (4.7 uA for
      Q = 7) lies above its noiseless one.
    - High end: the high range makes 31 errors at 640 uA at both corners, and the low range 31 at
      2560 uA. Every error is a zero read as a one, because the output's average sits 110 to 150 mV
      positive over the data. We did not probe whether the TIA clips or the offset loop runs out of
      range there.
    Fix: none in this step. The ranges overlap from 10 to 320 uA at both corners.

## Records

57. **ngspice's integrated noise of the low range came out nan at tt** (the noise bench's second
    receiver, hi = 0). The density it wrote was finite, and our own integral of it reads 913 nA, but
    ngspice's per-device integral of that receiver's reference shifter PMOS (xpa.xmsr) was nan, and
    so was its total. ss_cold and the high range at both corners were finite. Cause: not traced inside
    ngspice. Fix: benches/noise_post.py checks the low range against ngspice's integral only where that
    is finite and says so in its log otherwise; the judged high range still needs both within 2 %.

58. **The link measurement lost its phase when the eye sat off 0 V**. The sampling phase was the circular
    mean of the preamble's 0 V crossings. With the eye's centre tens of mV off 0 V, rising and falling edges
    cross 0 V far apart, so the mean collapsed ("preamble crossings spread over the whole bit"), landed half
    a bit off, or found no crossing at all, and several ends of doc/input_range.md were runs with no figure.
    Fix: each edge is taken at the preamble's own mid-level (its time average), the rising and falling
    edges' phases are averaged, and the errors are still counted at 0 V. The eye's height and centre are
    recorded beside the errors. Tests hold eyes centred at +40 and -40 mV with 300 ps edges, where the
    former rule samples on the edges.

## The fast-to-normal change

59. **Wake-up read the kick of the fast-to-normal change, not settling** (wake bench: 126.2 ns at tt,
    while outp - outn was inside 10 mV from 75 ns). Cause: each block's TGs opened in two steps. The
    reference-filter bypass (MBN, MBP in the post-amplifier) had fast itself on MBN's gate, with the
    100 ps edge of the sequencer's nor2b_1, and on MBP's gate a 1u/0.5u inverter of fast, which crossed
    mid-rail 116 ps later at tt (190 ps at ss_cold). With inn near 0.79 V, MBN hardly conducts, so its
    falling gate pulled CREF down by about 6 mV while MBP still joined inn to rep_shift, and 1.5 mV stayed
    on CREF once MBP opened. Read with 20 ps steps at tt, outp - outn went to -15.9 mV 0.1 ns after fast
    fell and still read -3.5 mV 2 ns later. The offset loop's fast TGs (MFNN to MFPP) were driven the same
    way. That swung cor by -14 and then +16 mV, worth 2 to 3 mV at the output.
    Fix: both blocks drive their TGs from two local phases. gn is fast through two inverters, and gp is fast
    through an always-on TG and one inverter, so the two cross mid-rail within 5 ps of each other at tt,
    ss_cold and ff_cold. In the post-amplifier a 1u PMOS dummy on inn, gated by gn, takes back the charge
    that MBP leaves on CREF. In a bench of the bypass alone, inn kept +0.8 mV without the dummy and -0.1
    to -0.2 mV with it. Half-size dummies of both devices left +1.0 mV, because MBN carries no channel
    charge at that voltage. A matched switch on the signal side was not used. sig_shift sits on C_S
    (5 pF) and R_S (1.07 kOhm), while inn sits on CREF (1 pF) behind RREF (12 kOhm), so the same charge
    would not give the same voltage. No device was made slower or smaller. With the fix, the offset loop's
    change still moves vm, vp and vref together by about +14 mV, but cor - vref stays within 1.5 mV, which
    is worth about 0.3 mV at the output.
    Wake-up is now set by settling at every corner (wake bench, fast_cycles = 10, nominal devices):

    | corner | wake-up (ns) | offset at ready (mV) | largest after the change (mV) | inn step (mV) |
    |---|---|---|---|---|
    | tt | 75.4 | -0.60 | 2.96 | -0.15 |
    | ss_cold | 82.7 | -0.93 | -2.41 | -0.50 |
    | ss_hot | 51.9 | 1.41 | 3.67 | -0.32 |
    | ff_cold | 81.5 | -0.88 | 4.07 | 0.13 |

    Before the fix the same bench read 126.2, 126.5, 52.0 and 126.0 ns.

## The post-amplifier's gain servo

60. **The first gain servo ran out of trim at the slow and the fast corners** (a replica of stage 2 at
    1/3, its OTA trimming the nb_pa diode's current between 0.6 and 1.4 times 50 uA). At ss_cold the
    trim sat at its top and at ff_cold with wcs passives at its bottom, so the post-amplifier read 7.6
    to 10.4 dB over six corners. Cause: the current that gives one gm moves by about 2:1 between ss and
    ff (mobility, temperature and the resistor corner together), far more than the 20 % tail error that
    the range was sized for. Fix: a 20 uA floor in the bias cell and up to 100 uA of trim (0.4 to 2.4
    times the old diode current), which the servo did not reach at any of the thirteen corners.
61. **Setting the replica's gates from a copy of stage 1 made the servo run away** (13 of stage 1's
    load resistors from vdd and a 1/26 copy of its tail, so that the replica's gates would follow stage
    1's output common mode). The second tail then sat at 40 to 90 mV at every corner and the
    post-amplifier read 10.3 to 16 dB. Cause: the copy's drain sat at 0.9 V against the real tail's
    0.2 V, so it carried more current than 1/26; its drop lowered the replica's gates as the servo raised
    the current, the replica's tail lost headroom and its gm fell, and the servo raised the current
    again. Fix: the gates hang one load resistor below vdd on I_x alone (RC), so the replica's tail keeps
    more Vds than the main tails; the main second tail keeps 108 mV or more at every corner.
62. **The servo turned the replica pair's offset into a gain spread of 1.8 dB sigma** (ac at tt, 12
    fixed-seed samples: 66.65 to 72.53 dBOhm; the same bench on the post-amplifier without a servo, at
    commit 1c629be, gave 67.14 to 67.83 dBOhm, 0.22 dB sigma over 8 samples). Cause: the servo sets
    gm_r (dV + V_os) = I_y, so the 8/0.13 um pair's offset (about 7 mV sigma) against dV = 75 mV is a
    9 % gm error in stage 2 and more in stage 1, whose tail rides on the same line. Tried: a replica
    pair at L = 0.52 um (8 times the area) halved the spread but lost the tracking over corners (65.5
    to 71.3 dBOhm), because its gm no longer follows a 0.13 um pair's; a pair at 16/0.26 um either ran
    the trim to its end or gave 1.1 dB sigma at ss_hot. Fix: dV doubled to about 150 mV (six load
    resistors for R_x), at about 7 % compression of the pair, with I_y raised to keep the gain: 66.83 to
    68.86 dBOhm at tt, 0.63 dB sigma over 8 samples (I_y 420 uA; the final 440 uA was not sampled). The
    spread is still about three times the old one.
63. **A larger correction tail cost bandwidth at ss_cold** (bw_high 1.59 GHz with the old 475 uA
    tail, 1.49 GHz with 1 mA, 1.52 GHz with 0.75 mA once its bias was accurate). Cause: each output load
    carries half the correction current, so the output common mode fell 40 mV at 1 mA, and the
    post-amplifier's response at 1.5 GHz fell from -1.01 to -1.17 dB. Fix: 0.6 mA, about 125 mV of
    correction when steered whole, where the old tail gave 85 to 100 mV.
64. **The nominal light drove the integrator into its upper rail at ss_hot**. With 20 uA of average
    light, cor sat at vref + 61 mV against about 70 mV of room below vdd - 0.15 V, while the OTA could
    swing 0.5 V the other way. Cause: the light always offsets the output one way, and the loop answered
    it by raising cor. Fix: the integrator integrates outn - outp and cor drives the correction device on
    outn, so the light's correction lowers cor. At ss_hot cor now reads vref - 64 mV at 20 uA; at 60 uA
    it reaches its lower rail with 36 mV left at the output.
65. **The correction tail on a diode of its own gave the wrong current, and the new tails leaked
    asleep** (startup: i_cor 643 against 750 uA at ss_cold with an L = 1 um diode at its Vgs, 0.45 V,
    while the tail's drain sat near 0.2 V; once that diode's drain was held where the tail's is, the
    PMOS that fed it read 8.7 % high at ff_cold, 0.95 V across it against its diode's 0.55 V. pdown
    15.9 uA at ff_cold, 100 C, against 5.7 before). Asleep, the correction pair's gates (vref and cor)
    are pulled high, so the tail with its gate at 0 V leaked, and the replica's gates sat at vdd above
    its 200 um tail. Fix: the tail is back on the reference diode's line at its L of 2 um, sized 13.2
    times in width for 12 times in current, because its drain sits near 0.2 V against the diode's
    0.5 V (within 5 % at the four corners). It has a footer (MTCF) that opens asleep, and the replica's
    gates hang from vload, which opens asleep, with a clamp to vss. pdown at ff_cold, 100 C reads
    6.0 uA. The integrator's tail (MTO) was re-centred to 8.11 um, because the lower output common mode
    moved its drain.
66. **The gain servo's start-up stretched wake-up at ss_hot to 111.5 ns** (wake bench, nominal devices;
    79.7, 91.5 and 64.4 ns at tt, ss_cold and ff_cold; 51.9 ns at ss_hot before the servo). On waking,
    srv_o falls from vdd to its working level (0.44 V at ss_hot, where the trim is nearly full) in about
    50 ns, so the tails' current and the output common mode keep moving until then. The common mode
    reaches vp through the integrator's fast-mode resistor, and CIP couples vp into vref, which dipped
    from 0.83 to 0.72 V at 40 ns and came back over the next 80 ns. vref is the correction pair's
    reference gate, so outp - outn went to -60 mV at 60 ns and settled with it. Tried, each a wake run
    at ss_hot and tt: the OTA's second-stage sink at 3 times the current, so that srv_o settles sooner
    (129.1 and 85.3 ns: worse); a 3.8 pF cmim from vref to vss (113.2 and 126.1 ns, the latter set by the
    kick at the end of the fast window again); CIP returned to vss instead of vref (102.8 and 126.1 ns).
    None was kept. The row (at most 200 ns) holds with margin; the aim of 100 ns at every corner is not
    met at ss_hot. A start value for srv_o near its working level, kept across sleep, is the next thing
    to try.
67. **Under mismatch, the end of the fast window still decides one sample's wake-up at ff_cold**
    (wakeup_mismatch in the clean-clone run of de121bf: ff_cold sample 8 reads 125.9 ns; its output
    was 3.0 mV off when ready rose and 10.4 mV off just after the change). The nominal runs read 4.7 to
    8.0 mV after the change, against 3.0 to 4.1 mV before the gain servo. Cause: the loop's residual
    offset in the dark rose to +1.2 to +3.3 mV (2.3 mV at tt), and since the integrator now works on
    outn - outp the change's kick of about +4.5 mV adds to it instead of cancelling it. The OTA's
    second-stage sink (MS8 of the integrator, M8) moves the residual by only 0.5 mV for +-0.4 um, so
    it is not the OTA's current balance. Fix: none in this step. The row holds (at most 200 ns); the
    aim of wake-up set by settling holds on nominal devices at every corner and in 39 of the 40
    samples.
68. **bw_high at ss_cold sat on a flat shelf near -3 dB** (schematic, ac at ss_cold: -2.99 dB at 1.5 GHz
    and 1.505 GHz; 1.341 GHz with L_G at 18 nH). Cause: at ss_cold the TIA's loop gain near 1.5 GHz is
    small, so its response falls like one pole from 0.5 GHz (-0.9 dB at 1 GHz, -1.9 dB at 1.5 GHz for
    the TIA part) and only L_G's boost near its resonance with the gates holds it up. A smaller L_G moves
    that boost up and the shelf falls below -3 dB. The post-amplifier adds -1.0 dB at 1.5 GHz, 0.4 dB
    of it a step in stage 2 between 100 and 500 MHz (partly the offset loop, through the correction
    pair). Tried, each ac at ss_cold with L_G at 20 and 18 nH: the always-on damping removed (2.27 and
    1.44 GHz, and 19 dB of peaking at ff_cold); an eighth inverter unit (1.51 and 1.32 GHz); 20 fF from
    `in` to `g` (1.60 and 1.38 GHz); R_FH 6.0u (1.97 and 1.74 GHz, 1.2 dB less gain); R_FH 6.0u with
    the damping TG at half width (2.08 GHz at 18 nH, but 1.27 dB of peaking at tt). Fix: the range
    drivers' outputs held at AC ground (entry 71), R_FH 6.4u (~860 Ohm), R_FL 2.25u to keep the step,
    and the post-amplifier's output loads 7.6 % longer (1.56u) for the gain. A lighter damping TG
    (0.7 of its width) was used until entry 71 was found and then restored. R_FH 6.8u with the drivers
    held read -2.28 dB at 1.5 GHz and 1.55 GHz at 18 nH, still on the shelf; R_FH 6.0u with 1.67u loads
    read -1.34 dB but took the integrator's tail out of its window (entry 74). Schematic, at ss_cold:
    -1.74 dB at 1.5 GHz and 2.02 GHz, 1.85 GHz at 18 nH; 0.67 dB of peaking at tt.
69. **The TIA's loop, opened between L_G and the gates, stayed closed through the damping**. Once R_F
    closed on tia_o inside the drawn core, the stability bench opened the loop between L_G's far end and
    `g`. The damping branches also run from `in` to `g` inside the core, so the break left them closing the
    loop: the bench read (R_DH + R_TG) over L_G's loss at low frequency and about 1/(w^2 L_G C) above, and
    gave 7.2 to 8.0 dB of "gain margin" that belonged to L_G's path (found by reading the changed plan).
    Fix: the inverters' gates are a net of their own (gi), joined to `g` at the top level, and the bench
    opens the loop there, where every path passes. The true margins read 8.5 to 13.6 dB.
70. **Two local inverters alone left the range pin at -40.6 dB** from the pin to outp - outn (ss_hot, high
    range, near 2 GHz; -41.1 dB at ss_cold in the low range), against +11.8 dB with the switches' gates
    on the pin. Cause: each inverter's gate-drain capacitance still couples the pin's ripple onward, about
    -30 dB a stage near 2 to 3 GHz. Fix: RHI (rppd 0.5u x 19.5u, about 10 kOhm) and CHI (cmim 8u x 8u,
    about 100 fF) low-pass the static pin near 150 MHz ahead of the first inverter: -65 to -73 dB.
71. **The local range drivers bridged R_F** (schematic, ac at ss_cold: -1.89 dB at 1.5 GHz against
    -1.01 dB with hil and hib held by 10 pF). With the switches' gates on local inverters, the off range
    TG and damping PMOS put their overlap capacitance from tia_o, `in` and nd onto hil, which only the
    second inverter's on-resistance held. That is a capacitive path from tia_o to `in` across R_F. The
    drawn core showed it first, as tia_share_1g5 falling from -0.22 to -1.07 dB at ss_cold on the new
    schematic. Fix: MOS capacitors of 10u x 5u on hil and on hib, one NMOS to vss and one PMOS to vdd
    on each, so that one of them is inverted in either range (-1.34 dB at 1.5 GHz). With them the
    always-on damping went back to 20u/14u, because the lighter one peaked 1.66 dB at tt.

## The TIA core redrawn for gi, the range pin filter and the MOS capacitors

72. **NBL.b at the MOS capacitors' well** (first drawing, MCLP and MCBP in one vdd well with MIP and
    MILP). The deck derives nBuLay from the wells, and the T-shaped well left a notch under 1.5 um. With
    the two wells 0.72 um apart it still failed, because the deck measures the same-net space on the
    wells themselves. Fix: the capacitors' well stands 1.5 um below the drivers' well, with its own tap
    and a Metal1 bridge to the drivers' tap.
73. **MCBN reached hib only through MTGN's jog** (found when the range_switch_polarity patch moved that
    jog to hi: LVS split hib in two). Moving the capacitors' well down had put MCBP's gate strap below
    the end of MCBN's, so the Metal2 link between them ended in the open, and the clean layout matched
    only through the jog. Fix: MCBN's strap is carried down to the link.

## The post-amplifier's gain after the lower R_F

74. **The longer output loads took the integrator's tail out of its window** (startup at ss_cold and
    ss_hot, schematic: i_ota 46.9 and 46.3 uA against 50 uA +-5 %, with 1.67u loads). Each load's drop
    grew, the output common mode fell to about 0.66 V at ss_cold, and with it the integrator's input
    pair and the drain of its tail (MTO, 0.25 V there). Fix: loads of 1.56u, with R_FH at 6.4u instead of
    6.0u, and the integrator's input pair at 40u (from 20u), whose lower Vgs gives the tail back some
    headroom: 47.8 and 48.1 uA at ss_cold and ss_hot, 52.3 uA at ff_cold. Both ends sit within 5 %,
    by less than 1 %. The tail's headroom follows the output common mode, which every change of the
    post-amplifier's loads or currents moves.
