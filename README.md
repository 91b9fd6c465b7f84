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
  hi ──► RC ─► local drivers (vdd) ─► tia_core range switches     seq ── ready
```

Leaf cells, one a file: cells/tia_core.sch, cells/lg.sch, cells/bias.sch, cells/postamp.sch,
cells/ocl.sch (xschem), and rtl/akela_seq.sv (SystemVerilog, synthesised with Yosys to the kit's
cells, simulated at transistor level from the kit's cell netlists). The top level is written by hand:
netlist/akela_rx.spice, with estimated wire loads between blocks. The post-amplifier holds its own
gain: a replica of its second stage at one third gets a fixed gate step, and an OTA trims the tails' bias
until the replica's transconductance times the step equals a current from the reference. The second
stage's gain is then a ratio of like resistors and mirrored currents, and the first stage's tail rides on
the same line. The TIA core (both inverters
common-centroid, the feedback resistors, the range and damping switches, CFL, the range drivers with
the range pin's RC filter and the MOS capacitors on hil and hib) is drawn by layout/tia_core.py on the
kit's PCells, and every row of the receiver runs on its extraction.

![TIA core layout](doc/img/tia_core_layout.png)

## Results

<!-- results -->
Figures of the clean-clone .ci/run of commit 748f0a8 with an empty HOME, 2026-12-21 (signoff/akela_rx.toml: SIGNOFF PASS, 38 of 38 spec items and 3 of 3 faults). The column 'from' is signoff's word for what each row simulated ('configured': a command bench of the project's that simulates no receiver netlist, here the sequencer's Icarus benches and its stock flow; 'schematic': netlists, with the blocks that have no layout from their schematics). The column 'TIA core' says how the drawn core entered that row's runs, read from each run's netlist: 'extracted' is its layout's extraction. 'model' marks the rows of the Python model (bench model, model_bw and eye_stretch), whose parameters its block decks measure at the same corner on the same netlists. Where a row has mismatch samples, the cell shows the worst and the count. The status is signoff's, from the run's report.json ('open': missed and on the pending list). For a row not met, x marks the corner that the report names as its worst; the report does not name the other corners outside, and the list under the table gives its words.

| row | unit | from | TIA core | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|---|---|
| gain_high | dBohm | schematic | extracted | 68.24 | 69.23 | 69.34 | 67.26 | met |
| gain_step | dB | schematic | extracted | 10.8 | 8.836 | 10.33 | 11.0 | met |
| bw_high | GHz | schematic | extracted | 2.287 | 1.939 | 2.106 | 2.324 | met |
| bw_low | GHz | schematic | extracted | 2.281 | 1.977 | 2.127 | 2.378 | met |
| peak_high | dB | schematic | extracted | 0.6999 | 1.232e-05 | 0.1037 | 0.1025 | met |
| peak_low | dB | schematic | extracted | 0.0 | 0.4024 | 0.04391 | 0.0 | met |
| noise_high | nA | schematic | extracted | 342.0 | 361.3 | 368.5 | 342.7 | met |
| wakeup | ns | schematic | extracted | 77.718 | 90.439 | 106.867 | 65.153 | met |
| wakeup_mismatch | ns | schematic | extracted | 87.49 (worst of 10) | 98.13 (worst of 10) | 111.2 (worst of 10) | 95.14 (worst of 10) | met |
| power_high | mW | schematic | extracted | 10.04 |  |  |  | met |
| power_low | mW | schematic | extracted | 10.05 |  |  |  | met |
| pdown | uA | schematic | extracted | 2.464 | 1.389 | 1.389 | 6.256 | met |
| func_tt_high | bits | schematic | extracted | 0.0 |  |  |  | met |
| func_tt_low | bits | schematic | extracted | 0.0 |  |  |  | met |
| func_high | bits | schematic | extracted | 0.0 | 0.0 | 0.0 | 0.0 | met |
| func_low | bits | schematic | extracted | 0.0 | 0.0 | 0.0 | 0.0 | met |
| stab_tia_pm_high | deg | schematic | extracted | 61.87 | 66.73 | 67.72 | 62.28 | met |
| stab_tia_gm_high | dB | schematic | extracted | 16.36 | 8.602 | 9.265 | 40.86 | met |
| stab_tia_pm_low | deg | schematic | extracted | 69.28 | 62.45 | 63.91 | 76.61 | met |
| stab_tia_gm_low | dB | schematic | extracted | 33.59 | 22.2 | 48.32 | 27.47 | met |
| stab_replica_pm | deg | schematic | extracted | 77.7 | 83.77 | 80.16 | 79.16 | met |
| stab_ocl_pm_fast | deg | schematic | extracted | 79.3 | 82.57 | 79.7 | 77.36 | met |
| stab_ocl_pm_slow | deg | schematic | extracted | 89.84 | 89.84 | 89.77 | 89.83 | met |
| stab_int_pm | deg | schematic | extracted | 71.82 | 78.45 | 74.48 | 67.22 | met |
| startup | ns | schematic | extracted | 205.6 | 198.0 | 219.1 | 250.9 | met |
| model_bw | % | model | extracted | 0.306 | 1.975 | 0.2307 | 1.361 | met |
| seq_bench | checks | configured |  | 0.0 |  |  |  | met |
| seq_reset | outputs | configured |  | 0.0 |  |  |  | met |
| seq_routed | violations | configured |  | 0.0 |  |  |  | met |
| seq_setup_slow | ns | configured |  | 4.2871 |  |  |  | met |
| seq_hold_slow | ns | configured |  | 0.2785 |  |  |  | met |
| seq_setup_fast | ns | configured |  | 4.7012 |  |  |  | met |
| seq_hold_fast | ns | configured |  | 0.1174 |  |  |  | met |
| seq_derate | % | configured |  | 5.0 |  |  |  | met |
| bw_high_stretch | GHz | schematic | extracted | 2.287 | 1.939 x | 2.106 | 2.324 | stretch, missed |
| eye_stretch | % | model | extracted | 86.86 | 89.38 | 85.74 | 89.29 | stretch, met |
| stab_servo_pm | deg | schematic |  | 62.23 | 62.73 | 79.81 | 57.94 | met |
| seq_bench_gl | checks | configured |  | 0.0 |  |  |  | met |
| hi_ripple_high | dB | schematic |  | -72.83 | -72.77 | -73.06 | -72.39 | met |
| hi_ripple_low | dB | schematic |  | -89.29 | -81.77 | -87.64 | -88.15 | met |

- bw_high_stretch, stretch, missed: 1.939 GHz (at least 2) at ss_cold; 4 values from 1.939 to 2.324, 1 outside
<!-- /results -->

In the same `.ci/run`, `signoff run signoff/tia_core.toml` gave SIGNOFF PASS on the drawn core alone (DRC,
LVS, extraction, its row and the layout fault; area 3036.3 um2). Its row, the TIA alone with L_G and the
photodiode model, high range, response at 1.5 GHz against 50 MHz (at least -1.5 dB, the plan's share of the
chain's bandwidth), on the extracted core:

| row | unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| tia_share_1g5 | dB | 0.491 | -0.060 | 0.349 | 0.036 |

The whole chain's high range reads -0.33, -1.95, -0.86 and -0.72 dB at 1.5 GHz at tt, ss_cold, ss_hot
and ff_cold (the ac bench's record resp_1g5_high_db, taken by its post at commit b0e8521 from the same
run's ac data). ss_cold is 0.05 dB inside the -2.0 dB we aimed at. Of that, -1.0 dB is the post-amplifier's
own (postamp_1g5_rel_db), so the TIA's share is no longer a shelf (doc/design-equations.md). With the
drawn n-wells' junctions added, which the extraction leaves out (`make wells`, doc/wells.md), ss_cold
reads -2.10 dB at 1.5 GHz (read from that run's ac data) and 1.877 GHz: the aim of -2.0 dB is missed there
by 0.10 dB, while bw_high keeps 0.38 GHz above its row. Around 1.5 GHz the curve falls by about 0.18 dB
per 100 MHz (-1.75, -2.10 and -2.46 dB at 1.3, 1.5 and 1.7 GHz), so it is a slope, not a shelf.

`signoff run signoff/akela_rx_margin.toml` holds the ac rows at the five crossed corners and at ss_cold
and ss_hot with L_G at -10 % and +10 %, and the TIA's loop margins at those four L_G corners, on the
extracted core. It ended SIGNOFF PASS. With L_G at -10 % and +10 % the high range reads 1.694 and
1.981 GHz at ss_cold and 2.135 and 2.061 GHz at ss_hot (1.325 GHz at ss_cold with -10 % before this
core), and the TIA loop keeps 8.2 dB or more of gain margin and 65.8 deg or more of phase margin.
gain_high reads 66.94 to 69.48 dBOhm at the margin corners, 0.94 dB above its limit at ss, 1.08 V, 0 C
with bcs passives (doc/margins.md).

The range pin is quiet: with 1 V of AC on its driver's supply, the pin reaches outp - outn at -72.4 dB or
less in the high range and -81.8 dB or less in the low range, from 1 MHz to 3 GHz at every corner (rows
hi_ripple_high and hi_ripple_low). A scratch run on the schematic with the switches' gates back on the pin
read +11.8 dB at tt.

All three planted faults of signoff/akela_rx.toml were caught in that run: range_switch_polarity
(gain_step 0.32 to 4.7 dB) and finger_width (gain_step 4.1 to 18.7 dB) by gain_step, and seq_count by
seq_bench (48 failed checks). In signoff/tia_core.toml, layout_tg_control was caught by LVS.

The model (doc/model.md) agrees with the transistors on high-range bandwidth within 2.0 % at every
corner and gives a vertical eye opening of 85.7 to 89.4 % at 2.5 Gb/s, against the stretch row's 60 %.
The sequencer routes with no violation through the stock flow, with at least 0.12 ns of hold slack and
4.29 ns of setup slack at the slow and fast corners under a 5 % derate (doc/seq_flow.md), and its
self-checking bench passes on the RTL and on the synthesised gates. The datasheet (doc/datasheet.md)
gives these rows per range.

Wake-up is set by the offset loop's settling, before the fast window ends, at every corner on nominal
devices (65 to 107 ns). Over ten mismatch samples a corner the worst reads 87.5, 98.1, 111.2 and
95.1 ns at tt, ss_cold, ss_hot and ff_cold: inside the row's 200 ns, and inside the 100 ns we aimed at
except at ss_hot (doc/failures.md 66). The sample at ff_cold that the end of the window used to decide
(125.9 ns) now settles before it, with the integrator's wider input pair. These figures were taken with the
benches' reference source; doc/datasheet.md (pin iref) says what a source without its stored charge does.

The startup row is timed from the start of a 100 ns ramp of the receiver's supply with en high, rst_n
released as the ramp ends and the reference current flowing before the ramp (benches/startup.sp). It is
claimed for that condition alone; doc/datasheet.md, under the table of both ranges, says what was seen
outside it.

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
| the ac rows at ss_cold with the drawn n-wells' junctions on the core's signal nodes, which the extraction leaves out | make wells | doc/wells.md |
| wake-up and residual offset over 40 fixed-seed mismatch samples, tt and ss_cold | make mismatch | doc/mismatch.md |
| wake-up and the kick of the fast-to-normal change against fast_cycles, tt and ss_cold | make wake-window | doc/wake_window.md |
| the light each range receives with no error, tt and ss_cold: by OMA, and steady light at the nominal OMA | make input-range, make light-range | doc/input_range.md, doc/light_range.md |

The mismatch record now has 40 fixed-seed samples at tt and at ss_cold (100 before the gain servo); the
worst wake-up is 88.6 and 101.1 ns and the worst residual offset 5.5 mV, at ss_cold. The wake-window
record shows that fast_cycles = 8 and 6 also meet the row on nominal devices, but at 6 ready rises with
the output 16.5 mV off at ss_cold, and at 8 the window would end before ss_hot has settled in every
sample, so the default stays 10. At the nominal OMA the high range receives 40 uA of steady light and
errs at 80 uA, as before the larger correction tail (doc/light_range.md). The OMA sweep of
doc/input_range.md is that of commit 0573a13 and was not re-made on this circuit.

The whole `.ci/run` of 748f0a8 took 2723 s on 8 cores, alone on the machine: the receiver's spec check
2180 s and its faults 128 s, the margin configuration 303 s and the drawn core's configuration about
30 s. The receiver's benches took 252 core-minutes: the wake bench 106 (44 runs, with 20 ps steps after
the mode change), the stability bench 55 (14 sweeps of three receivers to 30 GHz), the link bench 47, and
everything else 44. CI's aim of 30 minutes is missed by about 15 minutes. An earlier `.ci/run` of 1ac384e,
on the same circuit, failed at its noise row at tt: ngspice's integral of the high range came out nan
on the linear grid (one device, the gain servo's I_x source), while every density it wrote was finite.
The noise post now checks its own integral against ngspice's on a log grid there, and says so in its log.
A last `.ci/run` on a clean clone of d11df92 (after the ac post's new records, a shared printer in
benches/measure.py, the wells and L_G sweep records and documents) gave SIGNOFF PASS on all three
configurations in 2709 s, with every figure of the three configurations equal to the run of 748f0a8.
The last `.ci/run`, on a clean clone of 98cb109 (since d11df92 only documents and text notes, the last of
them the datasheet's conditions on the reference source, rst_n and startup), gave SIGNOFF PASS on all
three configurations in 2374 s, with make test at 416 passed and every figure of the table above equal to
the run of 748f0a8. Only documents were changed after it.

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
rows at the crossed corners and with L_G at -10 % and +10 %, and the TIA's loop margins at the L_G corners. The last line of each is the verdict: only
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
| tools/ | generators, record scripts and report readers: seq2spice.py, seq_flow_report.py, lg_sweep.sh, lg_sweep_table.py, results_table.py, datasheet_tables.py, margin_table.py, plot_ac.py, plot_wake.py, plot_lg_sweep.py, model_plots.py, mismatch_summary.py, wake_window.py, input_range.py, inrange_deck.py, well_junctions.py, wells_record.py |
| mk/ | make rules of the sequencer and of the records |
| signoff/ | the sign-off configurations (the receiver, its margins, the drawn core), the locked limits' copy, the pending list; the folders below it hold the records' configurations (L_G sweep, input range, mismatch, wake window, the n-wells' junctions), which CI does not run |
| doc/ | design equations, datasheet, design review, design failures, records, plots |
