# Answers to the design review

The design review of the plan (findings R1 to R12) and a second reading of the plan (cases S1 to S3),
each with the test or run that answers it and its result. All figures are from the schematic (xschem
netlists, estimated wire loads, ngspice 45); none from an extracted layout or the model.

"Whole run" below is `signoff run signoff/akela_rx.toml` as `.ci/run` ran it on a clean clone of
commit 3a883e1 on 2026-12-20 (SIGNOFF OPEN; the README's table of results carries its figures). Two
clean-clone runs before it (commits d487d7f and 989f839) and a whole run on the working tree gave the
same small-signal figures; removing an unused inverter from the offset-loop cell in 3a883e1 moved the
mismatch draws, so wake-up and start-up moved by up to 0.2 ns nominally and the worst wake-up sample
went from 144.8 to 125.9 ns. The working-tree run could not measure the TIA's gain margins at ff_cold
(doc/failures.md 27).

## First review: R1 to R12

| | finding | answered by | result |
|---|---|---|---|
| R1 | post-amplifier pair has no headroom at ss_cold | ac at every corner; ac_post.py records the first stage's tail Vds and the output common mode at the operating point | Two stages (second review's suggestion, S1). Stage-1 tail Vds: 40.2 mV tt, 8.5 mV ss_cold (triode, as planned), 20.8 mV ss_hot, 82.0 mV ff_cold. Output common mode: 0.961, 0.839, 0.837, 1.083 V (all at or above 0.7 V). Gain at ss_cold is still short: 64.43 dBOhm (row 66), bandwidth 1.108 GHz there (row 1.5): both pending. |
| R2 | range and damping TGs nearly off at ss_cold | ac step_db and peak_low at all four corners; TIA-alone sweep (tools/lg_sweep.sh) | Step 10.44, 7.69, 9.77, 10.80 dB (tt, ss_cold, ss_hot, ff_cold): ss_cold misses the 8 dB floor by 0.31 dB on the whole chain (8.57 dB on the TIA alone, where the post-amplifier does not weigh in); pending. peak_low 0.08, 0.02, 0.06, 0.06 dB. The range TG is 60/60 um with its PMOS bulk on its own source, the damping TG 100/130 um likewise (doc/failures.md 1, 2). |
| R3 | resistor spread counted once | ac zt_high_dbohm at ff_cold | 71.76 dBOhm at ff_cold (bcs resistors), 69.87 at tt: the spread does not cost gain at ff_cold in this design (the post-amplifier's gain rises with its current there). |
| R4 | a current-capping header leaves vtia floating in band | ac at ff_cold with abs(ZT) at 10 and 50 MHz recorded | The header is a triode switch (PMOS 240 um, gate at vss when on), with about 15 pF of decap. abs(ZT) at ff_cold: 71.82 dBOhm at 10 MHz, 71.76 at 50 MHz (tt: 69.90 and 69.87): no in-band step; peak_high 0 dB at every corner. |
| R5 | L_G and damping sized at one corner | make lg-sweep (tools/lg_sweep.sh, TIA alone, 6 to 18 nH, four corners, both ranges; table in doc/design-equations.md, plot doc/img/lg_sweep.png); peak_low at every corner | L_G = 18 nH, set by the high range at ss_cold. peak_low on the whole chain 0.02 to 0.08 dB at all four corners; peak_high 0 dB. |
| R6 | the sequencer's clock breaks the power-down limit | pdown with the bench clock running at 100 MHz, at 100 C, every corner | 2.34 uA tt, 1.37 uA ss_cold and ss_hot, 5.52 uA ff_cold, all at 100 C (row 10 uA). The clock passes sg13g2_lgcp_1 enabled by pwr_on; the sequencer alone draws 1.1 to 1.8 uA asleep at 27 and 100 C (benches/seq_tr.sp at tt, and scratch copies of it with the ss and ff supply corners; run by hand, not in CI). |
| R7 | logic state undefined at the operating point and on a second wake | seq_tb (two wakes, en pulses shorter than a clock, fast_cycles 0, 1, 15); the operating-point check of ac, noise and stab | seq_tb: failures = 0 on the RTL in every CI run; `make seq_tb_gl` (the same bench on the synthesised netlist) gave failures = 0 when run by hand, and is not in CI. Every small-signal bench holds the done register and fails unless fast and pwr_on sit within 5 % of the named rails (tests/test_measure.py, test_state_*). A .nodeset alone did not hold (doc/failures.md 23). Start-up holds rst_n low through the ramp. |
| R8 | wake-up and start-up measures can pass a dead receiver | tests/test_wakeup.py, tests/test_startup.py (known answers) | A dead trace (common mode at vdd) prints nothing and fails; a quiet healthy trace reads its common-mode settling; a last exit at 180 ns reads 180. Start-up compares the integrator's tail, the correction tail and the vref branch with 1, 9 and 2 times 50 uA, never with the run's end; a current settled on a wrong value fails. |
| R9 | the peaking measure counts the offset loop's skirt | tests/test_measure.py | With and without a 1 MHz high-pass skirt: one pole reads 0 dB, a Q = 1 pair reads 1.25 dB, either way; dips are taken only between midband and the bandwidth. |
| R10 | the link bench would sample on the transitions | tests/test_link.py; link at every corner | Decisions half a bit after the preamble's mean zero crossing; known delays of 150 and 300 ps read 0 errors, swapped polarity 127. Whole run: 0 errors in both ranges at all four corners. |
| R11 | CI runs past its aim | timed runs of one wake and one link deck at tt, one ngspice each; CI's whole time | See "CI budget" below. |
| R12 | gain times bandwidth may not close at ss_cold | ac at all four corners, every CI run | High range: 69.87 / 64.43 / 66.38 / 71.76 dBOhm and 1.929 / 1.108 / 1.422 / 1.863 GHz (tt / ss_cold / ss_hot / ff_cold). Low range: 2.064 / 1.765 / 1.891 / 2.254 GHz. ss_cold misses gain and bandwidth, ss_hot misses bandwidth; pending, to be closed in the next step. |

### CI budget (R11)

- One wake run (tt, one ngspice, 300 ns at 20 ps, the run.sp of the whole run re-run alone with
  /usr/bin/time): 94.3 s, 1.57 core-minutes (budget 2.5).
- One link run (tt, two receivers, 202 ns): at the planned 4 ps step it cost 13.1 core-minutes, over the
  8 allowed; at 10 ps it cost 6.7 and gave the same eyes within 0.1 mV (tt: ones at +44.3 mV or more,
  zeros at -43.4 mV or less in the high range; +13.6 / -12.3 mV in the low range) and 0 errors, so the
  bench runs at 10 ps (40 points a bit; edges of 40 ps). The whole run's link deck at tt, re-run alone
  with /usr/bin/time: 440 s of wall time, 423 s of CPU, 7.05 core-minutes (budget 8).
- CI's whole time: `.ci/run` on a clean clone with an empty HOME took 1568 s (26.1 minutes) on 8
  cores, of which the spec check 1549 s; the link deck re-run alone for the timing above shared the
  machine with its first 7 minutes. The whole run on the working tree before, alone, took 933 s; the
  clean-clone runs of commits 989f839 and 3a883e1 took 1425 s and 1458 s (24.3 minutes).

### A plan budget not met

The plan asks for the offset loop's fast mode to be at least 16 times faster than normal mode, with a
time constant of 12 ns or less. The fast-mode resistor is 5.5 against 229 squares (about 40 times
faster), but the fast-mode time constant measured at tt on the whole receiver is about 30 ns (start-up
bench, settling of outp - outn). No row binds it; wake-up, which it serves, meets its row at every
corner and mismatch sample (worst 125.9 ns of 200). It is left for the next step, with the corners.

## Second reading of the plan: S1 to S3

| | case | answered by | result |
|---|---|---|---|
| S1 | a single post-amplifier pair loses about 10 dB at ss_cold, so the high range cannot reach 66 dBOhm | post-amplifier block bench (scratch) and ac at ss_cold | Held for the plan: the single pair gave 7.8 dB at tt already. The post-amplifier is now two stages, the second biased from the first's higher output common mode with a saturated tail (doc/failures.md 5). It loses about 5.4 dB between tt and ss_cold on the whole chain (TIA alone: 59.0 and 59.2 dBOhm), against about 10 for one pair. Still open: 64.43 dBOhm at ss_cold, row gain_high pending. |
| S2 | a receiver that wakes in the dark misreads the start of the burst that follows | doc/datasheet.md ("Light during the fast window"), benches/link.sp | Held for the plan. The interface now states that balanced 1010 light at the burst's average power must run from en until ready, repeating the 16-bit 1010 preamble; the link bench lights the input so from en on and starts data after ready (link.py fails a run whose ready had not risen). The wake-up row stays dark, as the specification defines it. |
| S3 | the fast-mode stability row can pass on a measurement of the normal-mode loop | benches/stab.sp, benches/stab_post.py, tests/test_measure.py (test_state_*) | Held for the plan. The stability bench holds a third receiver in fast mode and the other two in normal mode, and fails unless fast is within 5 % of vdd in the fast-mode receiver and of 0 in the others, with pwr_on high in all. ocl_pm_fast is 83 to 87 deg at the four corners, ocl_pm_slow 90 to 96 deg. |
