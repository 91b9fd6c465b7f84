# Akela-RX

Akela-RX is a duty-cycled optical receiver front end in IHP SG13G2 (sg13_lv devices, 1.2 V, 1.08 to
1.32 V, 0 to 100 C). It turns a photodiode's current into a differential voltage on a 50 fF-per-side
slicer load: 66 dBOhm over 1.5 GHz in a high range and 8 to 12 dB less in a low range, awake from
power-down within 200 ns. It is one lane of hundreds that sleep between bursts, so wake-up time and
power-down current count as much as gain, bandwidth and noise.

Its technique is gate-inductor peaking: a series inductor L_G (20 nH, a lumped model with Q = 8 at
2 GHz, off the drawn core) sits between the input node and the gates of an inverter shunt-feedback TIA,
inside the feedback loop (doc/design-equations.md).

## Block diagram

```
           lg (lumped L_G, 20 nH)
  in ──┬──────^^^^^^──── g ──┐                    tia_o ─► level shift ─► inp ─┐       outp ──► 50 fF
       │   ┌ damping TG, PMOS┐│  tia_core (drawn)        (I_S, R_S ‖ C_S)     ├─ 2 stages, rppd loads ─┤
       └───┤ RF_H ‖ RF_L+TG  ├┘  7-unit inverter ── tia_o                      │  + correction pair     │
  PD model └ CFL across RF_L ┘   replica inverter ── rep_o ─► level shift ─► reference RC ─► inn┘  outn ─► 50 fF
                                 ▲ vtia                  (I_S, R_S, sink 6/7 I_S)   ▲ nb_pa  ▲ cor     │
  iref ─┤TG├► bias ── header + decap┘, mirrors ─► shifters, tails, OTA     gain servo┘        │         │
            ▲ pwr_on                 (stage 2's replica at 1/3, its OTA trims the tails' diode)│         │
                                                                     ocl: Miller integrator ◄┘ (senses outn−outp)
  en, clk, rst_n, fast_cycles ──► seq ── pwr_on, fast ──────────────────────► ocl, reference RC bypass
  hi ──► tia_core range switches                                  seq ── ready
```

Leaf cells, one a file: cells/tia_core.sch, cells/lg.sch, cells/bias.sch, cells/postamp.sch,
cells/ocl.sch (xschem), and rtl/akela_seq.sv (SystemVerilog, synthesised with Yosys to the kit's
cells, simulated at transistor level from the kit's cell netlists). The top level is written by hand:
netlist/akela_rx.spice, with estimated wire loads between blocks. The post-amplifier holds its own
gain: a replica of its second stage at one third gets a fixed gate step, and an OTA trims the tails' bias
until the replica's transconductance times the step equals a current from the reference. The second
stage's gain is then a ratio of like resistors and mirrored currents, and the first stage's tail rides on
the same line. The TIA core (both inverters
common-centroid, the feedback resistors, the range and damping switches, CFL) is drawn by
layout/tia_core.py on the kit's PCells, and every row of the receiver runs on its extraction.

![TIA core layout](doc/img/tia_core_layout.png)

## Results

<!-- results -->
Figures of `signoff run signoff/akela_rx.toml` in `.ci/run` on a clean clone of commit 0573a13 with an empty HOME, 2026-12-20 (SIGNOFF PASS, 34 of 34 spec items and 3 of 3 faults; the whole .ci/run took 1805 s on 8 cores). The column 'from' is signoff's word for what each row simulated ('configured': a command bench of the project's that simulates no receiver netlist, here the sequencer's Icarus benches and its stock flow; 'schematic': netlists, with the blocks that have no layout from their schematics). The column 'TIA core' says how the drawn core entered that row's runs, read from each run's netlist: 'extracted' is its layout's extraction. 'model' marks the rows of the Python model (bench model, model_bw and eye_stretch), whose parameters its block decks measure at the same corner on the same netlists. Where a row has mismatch samples, the cell shows the worst and the count; x marks a figure that misses its limit.

| row | unit | from | TIA core | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| gain_high | dBohm | schematic | extracted | 67.59 | 68.11 | 66.77 | 67.23 |
| gain_step | dB | schematic | extracted | 10.81 | 8.88 | 10.31 | 11.02 |
| bw_high | GHz | schematic | extracted | 2.006 | 1.661 | 1.904 | 1.948 |
| bw_low | GHz | schematic | extracted | 1.919 | 1.877 | 1.888 | 2.036 |
| peak_high | dB | schematic | extracted | 4.455e-06 | 0.01278 | 0.003948 | 0.0 |
| peak_low | dB | schematic | extracted | 3.248e-06 | 0.01449 | 0.009049 | 0.0 |
| noise_high | nA | schematic | extracted | 332.5 | 350.6 | 378.2 | 326.8 |
| wakeup | ns | schematic | extracted | 126.165 | 126.535 | 51.988 | 125.984 |
| wakeup_mismatch | ns | schematic | extracted | 126.2 (worst of 10) | 126.6 (worst of 10) | 126.4 (worst of 10) | 126 (worst of 10) |
| power_high | mW | schematic | extracted | 7.804 |  |  |  |
| power_low | mW | schematic | extracted | 7.798 |  |  |  |
| pdown | uA | schematic | extracted | 2.336 | 1.37 | 1.37 | 5.663 |
| func_tt_high | bits | schematic | extracted | 0.0 |  |  |  |
| func_tt_low | bits | schematic | extracted | 0.0 |  |  |  |
| func_high | bits | schematic | extracted | 0.0 | 0.0 | 0.0 | 0.0 |
| func_low | bits | schematic | extracted | 0.0 | 0.0 | 0.0 | 0.0 |
| stab_tia_pm_high | deg | schematic | extracted | 74.4 | 74.57 | 77.01 | 75.31 |
| stab_tia_gm_high | dB | schematic | extracted | 52.08 | 11.27 | 53.85 | 51.59 |
| stab_tia_pm_low | deg | schematic | extracted | 83.41 | 71.2 | 74.81 | 92.3 |
| stab_tia_gm_low | dB | schematic | extracted | 49.45 | 54.06 | 52.01 | 47.95 |
| stab_replica_pm | deg | schematic | extracted | 78.57 | 86.92 | 81.93 | 79.47 |
| stab_ocl_pm_fast | deg | schematic | extracted | 78.84 | 80.57 | 78.73 | 77.98 |
| stab_ocl_pm_slow | deg | schematic | extracted | 89.81 | 89.84 | 90.36 | 89.8 |
| stab_int_pm | deg | schematic | extracted | 78.62 | 83.77 | 79.75 | 74.86 |
| startup | ns | schematic | extracted | 223.3 | 223.7 | 153.7 | 223.2 |
| model_bw | % | model | extracted | 0.445 | 4.308 | 0.06117 | 0.1551 |
| seq_bench | checks | configured |  | 0.0 |  |  |  |
| seq_reset | outputs | configured |  | 0.0 |  |  |  |
| seq_routed | violations | configured |  | 0.0 |  |  |  |
| seq_setup_slow | ns | configured |  | 4.2871 |  |  |  |
| seq_hold_slow | ns | configured |  | 0.2785 |  |  |  |
| seq_setup_fast | ns | configured |  | 4.7012 |  |  |  |
| seq_hold_fast | ns | configured |  | 0.1174 |  |  |  |
| seq_derate | % | configured |  | 5.0 |  |  |  |
| bw_high_stretch | GHz | schematic | extracted | 2.006 | 1.661 x | 1.904 x | 1.948 x |
| eye_stretch | % | model | extracted | 90.56 | 91.6 | 91.42 | 91.85 |
<!-- /results -->

The drawn core alone, `signoff run signoff/tia_core.toml` in the same `.ci/run`: SIGNOFF PASS (DRC, LVS,
extraction, the row and the layout fault), area 2942.6 um2. Its row, the TIA alone with L_G and the
photodiode model, high range, response at 1.5 GHz against 50 MHz (at least -1.5 dB, the plan's share of the
chain's bandwidth), on the extracted core:

| row | unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| tia_share_1g5 | dB | 0.558 | -0.277 | 0.290 | 0.026 |

All four planted faults were caught in that run. In signoff/akela_rx.toml, range_switch_polarity
(gain_step 0.29 to 4.6 dB) and finger_width (gain_step 6.0 to 21.9 dB) were caught by gain_step, and
seq_count by seq_bench (48 failed checks). In signoff/tia_core.toml, layout_tg_control was caught by
LVS.

The model (doc/model.md) agrees with the transistors on high-range bandwidth within 4.3 % at every
corner and gives a vertical eye opening of 90.6 to 91.9 % at 2.5 Gb/s, against the stretch row's 60 %.
The sequencer routes with no violation through the stock flow, with at least 0.12 ns of hold slack and
4.29 ns of setup slack at the slow and fast corners under a 5 % derate (doc/seq_flow.md). The datasheet
(doc/datasheet.md) gives these rows per range, with each range's input range.

![transimpedance](doc/img/ac_response.png)

The plot is made by `tools/plot_ac.py` from the same run's ac data. Rows not met, and parts not built
yet, stand in signoff/pending with their figures and reasons; CI prints that list.
doc/design_review.rst holds the design review's findings, each with its fix and the test or run that
covers it, and doc/failures.md the design failures met, with their causes and fixes.

Records made outside CI, by make targets (each document names its run):

| record | target | document |
|---|---|---|
| L_G sweep, TIA alone, four corners, both ranges | make lg-sweep | doc/design-equations.md |
| the ac rows at the five crossed corners and with L_G at -10 % and +10 % (run in CI) | make margins | doc/margins.md |
| wake-up and residual offset over 100 fixed-seed mismatch samples, tt and ss_cold | make mismatch | doc/mismatch.md |
| wake-up and the kick of the fast-to-normal change against fast_cycles, tt and ss_cold | make wake-window | doc/wake_window.md |
| the light each range receives with no error (OMA, and steady light at the nominal OMA), tt and ss_cold | make input-range, make light-range | doc/input_range.md |

The mismatch record has 100 fixed-seed samples at tt and at ss_cold, whose 10 samples in CI are the
slowest to wake. The worst wake-up is 127.3 ns and the worst residual offset -4.4 mV, both at ss_cold.
The input range was swept on the extracted core. Its first six runs (20 to 80 uA) used the link deck's
earlier settings, reltol 1e-4 and 10 ps steps, and the record lists each run's settings. The crossed
corners ran on the schematic core (their configuration lists no layout). One of them misses gain_high
and stands in signoff/pending, which is the only entry there.

A second `.ci/run` on a clean clone of 4fb5d56, after the documents above were written, gave the
same figures to the last digit and SIGNOFF PASS on both configurations in 1980 s. In the run of
0573a13 CI took 1805 s on 8 cores. Of that, the receiver's spec check took 1643 s and its faults 76 s. The
wake, link and start-up benches run at reltol 1e-3 (doc/design_review.rst, R11). In that run a wake
run took about 140 s, a link run 530 to 580 s, and the stab bench 455 s at tt and 892 s at ss_cold,
the longest run (its log shows that an operating point there needed source stepping).

## Use

On a machine with the tools below:

    make sim      # the whole receiver at typical: every bench once, its figures printed
    make test     # the tests: measurement code (pytest) and the sequencer's self-checking bench

Also: `make netlist` (xschem netlists into build/netlist/), `make seq` (Yosys, the sequencer's
transistor-level netlist), `make layout` (the TIA core's GDS in build/layout/ and its picture),
`make seq_reset` and `make seq_flow` (the sequencer's reset test and its stock flow), `make signoff`
(the whole sign-off), `make results`, `make datasheet` and `make plots` (the README's table, the
datasheet's tables and the committed plots, from the last whole run), and the record targets above.
`bash .ci/run` is what CI runs: it installs what it uses, builds the netlists and the layout, calls
`make test`, then `signoff run` on each configuration in signoff/.

## Tools the project needs

ngspice 45, xschem, KLayout, Magic and Netgen (for the drawn core's DRC, LVS and extraction), Yosys
(read_slang built in), Icarus Verilog, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME (the sequencer's
flow), Python 3 with numpy, matplotlib and pytest, the IHP SG13G2 kit in
$PDK_ROOT/ihp-sg13g2, and `signoff`, the project's sign-off command (installed on the machine; the project
writes no check of its own in its place). `signoff run signoff/akela_rx.toml` runs every bench at the four
locked corners (tt; ss at 1.08 V, 0 C and 100 C; ff at 1.32 V, 0 C) and a fixed-seed mismatch run, and
holds each figure to the specification's limits (signoff/akela_rx.limits.toml, an equal copy of the locked
file). `signoff run signoff/tia_core.toml` checks the drawn core alone: DRC, LVS, its extraction and one
row, the TIA's share of the chain's bandwidth. `signoff run signoff/akela_rx_margin.toml` holds the ac
rows at the crossed corners and with L_G at -10 % and +10 %. The last line of each is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending;
it is not a sign-off.

## Where things are

| path | what |
|---|---|
| cells/ | the analog leaf cells (xschem schematics and symbols), reasons for sizes beside the devices |
| layout/ | the TIA core's layout script (KLayout, the kit's PCells) |
| netlist/akela_rx.spice | the top level, by hand |
| rtl/, syn/, tb/, mk/seq.mk | the sequencer: RTL, Yosys script, Icarus benches (self-checking, with a reference model, and the reset test), make rules |
| flow/ | the sequencer through the kit's stock OpenROAD flow: configuration, SDC, the script that runs it and times both corners |
| model/ | the Python model of the receiver and its command bench, with its block decks in model/decks/ |
| benches/ | plain ngspice decks, one a locked bench, and the measurement code they call (`post`) |
| tests/ | tests of the measurement code (known answers, both orders, bad input); tests/faults/ holds the planted faults |
| tools/ | generators, record scripts and report readers: seq2spice.py, seq_flow_report.py, lg_sweep.sh, lg_sweep_table.py, results_table.py, datasheet_tables.py, margin_table.py, plot_ac.py, plot_wake.py, plot_lg_sweep.py, model_plots.py, mismatch_summary.py, wake_window.py, input_range.py, inrange_deck.py |
| mk/ | make rules of the sequencer and of the records |
| signoff/ | the sign-off configurations (the receiver, its margins, the drawn core), the locked limits' copy, the pending list; the folders below it hold the records' configurations (L_G sweep, input range, mismatch, wake window), which CI does not run |
| doc/ | design equations, datasheet, design review, design failures, records, plots |
