Design review
=============

The plan was reviewed before the first circuit (R1 to R12), read again after the first
integration (S1 to S3), and revised after the first integration (R13 to R17). The change to the
post-amplifier's reference shifter made while closing the corners was reviewed once more, by
reading (F1 to F3). The model, the sequencer's flow, the last faults and the input-range record brought M1 to M4. A review of
the finished specification brought R18 to R27. Its answer to R18 changed the post-amplifier's plan (a gain
servo), and that change was read once more, by hand calculation, before any circuit (G1 to G8). The TIA
core's rework (its bandwidth off the shelf, the quiet range pin, the redrawn core) was read by a reviewer
from the specification and the changed plan alone, by hand calculation, while it was built (T1 to T4). Each
finding is listed with its failing case, its severity, the fix or the reason for none, and the test or
run that covers it.

"Whole run" means ``signoff run signoff/akela_rx.toml`` as ``.ci/run`` ran it on a clean clone;
the README names the commit and gives every figure per corner. Unless a row says otherwise, the
receiver's figures below come from that run, with the TIA core extracted from its layout and the
other blocks from their schematics.

Severity: *row* breaks a row of the specification; *margin* costs margin on a row or a budget of
the plan; *minor* costs neither.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The post-amplifier pair has no headroom at ss_cold: its input sits at the trip point (0.52 V).
     - row
     - The first fix (a tailless first stage) was itself the fault (S1, R13). Now a level shift per
       side ahead of NMOS pairs with saturated tails (doc/failures.md 35).
     - ac at every corner records each stage's tail Vds and gain (ac_post.py); whole run.
   * - R2
     - The range and damping TGs are nearly off at ss_cold, so the step falls to 4 to 5 dB.
     - row
     - Range TG 45/80 um with its PMOS in its own well; PMOS-only low-range damping with its bulk
       on its own node; CFL across R_FL.
     - ac step_db and peak_low at every corner; make lg-sweep.
   * - R3
     - The resistor spread was counted once, so ff_cold (bcs) loses about 2 dB of gain.
     - margin
     - Gain aimed high at tt. The post-amplifier's gain holds at ff_cold.
     - ac zt_high_dbohm at ff_cold.
   * - R4
     - A current-capping header leaves vtia floating in band.
     - row
     - The header is a triode switch with about 15 pF of decap; no in-band step.
     - ac records abs(ZT) at 10 MHz next to 50 MHz.
   * - R5
     - L_G and the damping sized at one corner ring at tt and ff_cold.
     - row
     - L_G swept 6 to 20 nH over four corners and both ranges; 20 nH chosen; always-on damping
       strong where Gm is high.
     - make lg-sweep (doc/design-equations.md); signoff/akela_rx_margin.toml (doc/margins.md); peak_* at every
       corner.
   * - R6
     - The sequencer's clock breaks the power-down limit.
     - row
     - The kit's clock gate enabled by pwr_on; every flop cleared while asleep.
     - pdown at 100 C with the clock running, every corner.
   * - R7
     - The logic's state is undefined at the operating point and on a second wake.
     - row
     - Flops cleared by pwr_on; the small-signal benches hold the done register and fail unless
       fast and pwr_on sit within 5 % of their rails.
     - seq_tb (two wakes, short en pulses); tests/test_measure.py (test_state_*).
   * - R8
     - Wake-up and start-up measures can pass a dead receiver.
     - row
     - Wake-up also requires the output common mode to have left vdd and settled; start-up compares
       with absolute targets.
     - tests/test_wakeup.py, tests/test_startup.py.
   * - R9
     - The peaking measure counts the offset loop's skirt.
     - margin
     - Dips only between midband and the bandwidth.
     - tests/test_measure.py.
   * - R10
     - The link bench samples on the transitions.
     - row
     - Decisions half a bit after the preamble's mean zero crossing.
     - tests/test_link.py; link at every corner.
   * - R11
     - CI runs past its 30-minute aim.
     - margin
     - The first landing ran wake at 20 ps steps and link at 10 ps, and the extracted core took CI to
       71 minutes (doc/failures.md 55). The transient benches now run at reltol 1e-3, wake and
       start-up at 100 ps steps and link at 20 ps, each compared at tt with reltol 1e-4 and the finer
       steps: wake-up within 0.04 ns, settling within 0.1 ns, the sampled eye within 0.3 mV. Link first.
     - CI's wall time, in the README.
   * - R12
     - Gain times bandwidth may not close at ss_cold.
     - row
     - Closed in three recorded attempts (doc/failures.md 30 to 39).
     - ac at every corner, whole run.
   * - S1
     - A single post-amplifier pair loses about 10 dB at ss_cold.
     - row
     - Two stages in the first integration, still 5.4 dB short at ss_cold; now the level shift
       (R13 to R17).
     - ac records each stage's gain at every corner.
   * - S2
     - A receiver that wakes in the dark misreads the start of a burst.
     - row
     - The datasheet asks for balanced 1010 light from en until ready; the link bench applies it.
     - link at every corner; link.py fails a run whose ready had not risen.
   * - S3
     - The fast-mode stability row can pass on the normal-mode loop.
     - row
     - The stability bench holds one receiver in fast mode and checks it.
     - stab at every corner; tests/test_measure.py.
   * - R13
     - The reference side's shift current returns through the reference filter.
     - row
     - The reference is shifted ahead of its filter, so R_REF carries no DC.
     - ac records both pair gates at the operating point.
   * - R14
     - The one-unit replica sinks the same shift current as the seven-unit TIA.
     - margin
     - Each inverter unit absorbs I_S/7: the main TIA takes I_S into seven units, the replica takes
       I_S less the 6/7 of it that the sink MSK carries away.
     - ac records the output offset before the loop; wake with mismatch (wakeup_mismatch).
   * - R15
     - The shifters' noise lies inside the band.
     - margin
     - Not met as budgeted: the shifters give 80 to 101 nA against 60 nA (noise records of the whole
       run; doc/failures.md 37). noise_high stays inside its row, 327 to 378 nA.
     - noise at every corner; noise_post.py records the shifters' share.
   * - R16
     - The switches cannot fit in 60 fF at ``in``.
     - margin
     - Not met: the core puts 173 to 196 fF on ``in`` (doc/failures.md 30, 33), because the range
       TG's far side cannot shrink without losing the step. The bandwidth it served is recovered by
       L_G = 20 nH and R_FH = 910 ohm.
     - ac at ss_cold; tia_core.toml row tia_share_1g5 (the TIA's share of the chain's bandwidth on
       the extracted core); signoff/akela_rx_margin.toml, where L_G at -10 % gives 1.325 GHz at ss_cold, short of the
       plan's 1.5 GHz (doc/failures.md 34).
   * - R17
     - Two stages with poles at 4 GHz miss the post-amplifier's -1.0 dB at 1.5 GHz.
     - minor
     - Each stage's pole above 4.3 GHz at ss_cold.
     - ac records the post-amplifier's response at 1.5 GHz at every corner.
   * - F1
     - The matched reference shift builds up faster (about 2 ns) than the signal side's (5.4 ns),
       so each wake starts with a wrong-way correction.
     - margin
     - None in the circuit: the kick lasts a few nanoseconds and the faster fast mode removes it
       (doc/failures.md 38, 39). A 5 pF cmim across the reference R_S stopped the operating point.
     - wake at every corner and wakeup_mismatch.
   * - F2
     - The sink MSK follows nb_pa, not the PMOS line of the sources, so its error moves with the
       corner and it may turn on at another time.
     - margin
     - None: nb_pa is mirrored from pb_shift itself, one stage later. The offset sits well inside the
       correction range.
     - wake at every corner and wakeup_mismatch; make mismatch (doc/mismatch.md).
   * - F3
     - The plan's text called the faster reference settling harmless.
     - minor
     - The failures note and this table describe it as F1 does.
     - none needed.
   * - M1
     - The high range's bandwidth depends on what drives ``hi``: the off low-range damping PMOS
       ties ``hi`` to the L_G tank node through its gate, so a stiff driver reads 2.20 GHz at tt and
       the benches' sg13g2_buf_1 2.006 GHz.
     - margin
     - None in the circuit: every bench drives ``hi`` through sg13g2_buf_1, and the datasheet states
       that driver. The model stamps the buffer's measured output admittance at ``hi``
       (doc/failures.md 52).
     - ac at every corner; model at every corner (model_bw).
   * - M2
     - A unit finger typed tenfold narrow does not move model_bw, because the model's block decks
       read the same netlist and follow the transistors (bw_high 2.0 to 1.5 GHz in both at tt).
     - minor
     - The fault is caught by the range step (6.0 to 21.9 dB at the four corners against 8 to 12);
       the model's figures with and without it are in doc/model.md.
     - [[fault]] finger_width (spec:gain_step).
   * - M3
     - The flow's hold repair put 6.7 ns of delay cells on sync2, ahead of the counter's clears,
       for a removal check against a divided-clock edge that cannot occur.
     - minor
     - A hold false path from the sync2 register to the clears of bits 1 to 3, with its reason in
       flow/akela_seq.sdc (doc/failures.md 51). The check at bit 0 stays.
     - seq_flow (slack rows); seq_tb and seq_reset on the RTL and the gates.
   * - M4
     - The input range ends where the residual offset meets the swing: the low range errs at 5 uA
       OMA (about 2 mV of offset at the slicer against a 4 mV swing), and the high range errs at
       640 uA and the low range at 2560 uA, every error a zero read as a one.
     - minor
     - None: no row sets an input range. The ranges overlap from 10 to 320 uA at tt and ss_cold, and
       the high range's low end is set by noise (about 5 uA for Q = 7) before the offset
       (doc/failures.md 56).
     - make input-range (doc/input_range.md), stated per range in doc/datasheet.md.
   * - R18
     - The post-amplifier's gain is not held by its bias: 7.81 to 12.01 dB over the locked and crossed
       corners, and gain_high 63.54 dBohm at ss, 1.08 V, 0 C with bcs passives. Its second tail read
       2.45 to 3.51 mA against 3.1 planned, and the correction tail was in triode at ss_cold.
     - row
     - A gain servo: a 1/3 replica of stage 2 with a gate step dV = I_x R_x and I_y sunk from one drain;
       an OTA trims the nb_pa diode's current until gm_r dV = I_y, so stage 2's gain is a ratio of like
       resistors and of iref's mirrors. The replica's tail sits at the same gate line, so the diode's
       Vds no longer sets the tails. The correction tail is sized for its own drain voltage (doc/failures.md
       65). The post-amplifier
       now reads 9.8 to 10.9 dB over the thirteen corners, and gain_high is 67.1 dBohm or more at every
       one (doc/failures.md 60, 61).
     - ac at the four locked corners (whole run) and at the five crossed ones (signoff/akela_rx_margin.toml,
       doc/margins.md); ac records every tail's current and the post-amplifier's gain; stab row
       stab_servo_pm (the servo loop, 45 deg or more).
   * - R19
     - bw_high at ss_cold lands on a flat -3 dB shelf; L_G at -10 % gives 1.36 GHz.
     - margin
     - Met. The shelf came from a small loop gain near 1.5 GHz at ss_cold and, once the range
       switches had local drivers, from the off switches' overlap capacitance bridging R_F through the
       drivers' outputs (doc/failures.md 68, 71). MOS capacitors hold hil and hib at AC ground, R_FH is
       6.4u (about 860 ohm), and the post-amplifier's loads are 7.6 % longer for the gain. On the
       redrawn core `in` is pinned at R_FH with four cuts a level, and `in` to nd falls from 19.2 to
       2.9 fF. The high range reads 1.94, 2.11, 2.29 and 2.32 GHz at ss_cold, ss_hot, tt and ff_cold,
       and 1.69 and 1.98 GHz at ss_cold with L_G at -10 % and +10 % (2.14 and 2.06 GHz at ss_hot). The
       response at 1.5 GHz (the ac bench's record resp_1g5_high_db) reads -1.95 dB at ss_cold, only
       0.05 dB inside the -2.0 dB aimed at, and -0.86 dB at ss_hot; with the drawn n-wells' junctions
       added (make wells) ss_cold reads -2.10 dB, so that aim is missed by 0.10 dB there, though the curve
       falls only about 0.18 dB per 100 MHz around 1.5 GHz; about -1.0 dB of it is the
       post-amplifier's own. Peaking stays at or under 0.70 dB on the locked corners. The TIA loop's gain
       margin reads 8.6 dB or more, 8.2 dB or more at the L_G corners. With the drawn n-wells' junctions
       added at ss_cold, bw_high reads 1.877 GHz (doc/wells.md).
     - ac at every corner (whole run); signoff/akela_rx_margin.toml, rows bw_high at ss_cold and ss_hot
       with L_G at -10 % and +10 % and stab_tia at those corners (doc/margins.md); make wells.
   * - R20
     - Wake-up read the kick of the fast-to-normal change (about -14 mV for under 1 ns at 126 ns), so the
       row measured fast_cycles.
     - margin
     - Partly met. The bypass and the offset loop's fast switches are driven from two local phases that cross
       within 5 ps, and a dummy on inn takes back the bypass PMOS's charge (doc/failures.md 59). Wake-up
       is set by settling, before the fast window ends: 79.7, 91.5, 111.5 and 64.4 ns at tt, ss_cold,
       ss_hot and ff_cold on nominal devices, with 4.7 to 8.0 mV after the change. ss_hot misses the aim
       of 100 ns, because the gain servo's start-up moves vref through the integrator's CIP; three tries
       did not mend it (doc/failures.md 66). Over mismatch the worst of 10 samples reads 85.9, 97.2,
       114.8 and 125.9 ns: at ff_cold one sample is still decided by the change, whose kick now adds to
       a residual offset of about 2 mV (doc/failures.md 67). The wake bench takes 20 ps steps for 3 ns after the change
       and fails a run that does not; 20 ps steps throughout moved the figure by 0.002 ns at tt.
       fast_cycles stays 10, the shortest window with margin: at 8 the change comes 106 ns after en,
       before ss_hot has settled in every sample (up to 114.8 ns in CI's 10), and at 6 ready rises with
       the output 16.5 mV off at ss_cold (doc/wake_window.md). The mismatch record, 40 samples at tt and
       ss_cold with fast_cycles = 10, reads at worst 88.6 and 101.1 ns, 10.0 and 8.8 mV after the change,
       and a residual offset of 4.5 and 5.5 mV (doc/mismatch.md).
     - wake and wakeup_mismatch at every corner (whole run); make wake-window (doc/wake_window.md).
   * - R21
     - The range pin is a signal input (1.9 V/V from ``hi`` to the output at 1 GHz, high range).
     - margin
     - Met. The switches' gates sit on two local inverters on the receiver's own supply (hib, hil), the
       static pin is low-passed by RHI and CHI near 150 MHz, and MOS capacitors hold hib and hil. In
       scratch runs on the schematic, the pin reached the output at +11.8 dB without the drivers (tt, high
       range) and at -40.6 dB with the drivers alone (ss_hot, doc/failures.md 70); in the whole run it is
       below -72 dB in both ranges at every corner.
     - Rows hi_ripple_high and hi_ripple_low (at most -40 dB, 1 MHz to 3 GHz, every corner): benches/hi_ripple.sp
       puts 1 V of AC on the supply of the pin's kit buffer alone and reads the transfer from the pin to
       outp - outn (whole run).
   * - R22
     - The TIA loop's gain margin is read at 174 GHz, where no model holds.
     - margin
     - Met. The stability bench sweeps to 30 GHz. Where the phase never reaches -180 deg inside the
       sweep, the gain margin is -|T| at 30 GHz and the post says so in its log. With the loop now opened
       at the inverters' gates, the high range's phase crosses -180 deg inside the sweep at every corner.
     - stab at every corner (whole run); stab_tia at the L_G corners (signoff/akela_rx_margin.toml).
   * - R23
     - The offset loop's correction range is about +/-85 to 100 mV, and the nominal light uses 28 to 46 %
       of it.
     - margin
     - Partly met. The correction tail is 0.6 mA (about 125 mV when steered whole; 1 mA cost 0.1 GHz of bw_high at
       ss_cold, doc/failures.md 63, 65), and the loop answers the light by lowering cor, where
       the integrator has 0.5 V of room, not by raising it, where it had 70 mV at ss_hot (doc/failures.md
       64). The link measurement now keeps its phase off centre (R27), so the steady-light record ends
       where bits are lost. Not met as hoped: at the nominal OMA the high range still receives 40 uA of
       steady light and errs at 80 uA (eye centre +97 mV), as before, because 80 uA needs about 210 mV of
       correction at the output. A wider range needs the light's average removed ahead of the
       post-amplifier, which this step did not build.
     - make light-range (doc/input_range.md, which names its run), tt and ss_cold.
   * - R24
     - Asleep, the bias still sinks the 50 uA reference current.
     - margin
     - A transmission gate between the iref pin and the reference diode opens while pwr_on is low, and the
       diode's line is clamped to vss. The benches' reference source is a PMOS mirror on its own supply,
       so the pin rises and its current stops: 0.005 uA at ss, 0.044 uA at tt and 0.25 uA at ff, all at 100 C.
     - pdown at every corner records the pin's current (iref_pin_ua).
   * - R25
     - Records that no longer held: the L_G sweep did not reproduce, an extracted run was called
       schematic, make test passed with 48 sequencer failures, scripts judged figures themselves, dead
       files.
     - minor
     - make test fails unless the sequencer bench prints failures = 0. Every record script reads pass or
       miss from signoff's report.json (results_table.py, datasheet_tables.py, margin_table.py,
       input_range.py, mismatch_summary.py, wake_window.py). The L_G sweep runs through signoff with
       lg_scale as a parameter (signoff/lg_sweep/). The crossed corners and the L_G tolerance are rows of
       signoff/akela_rx_margin.toml, which CI runs; their scripts and documents are gone. seq_tr.sp and
       the layout script's narrow-finger branch are gone (the finger-width patch carries that drawing).
       The gate-level sequencer bench is a bench with its own row (seq_bench_gl). The noise bench records
       the low range.
     - make test; whole run; the records' own documents name their runs.
   * - R26
     - The model is the measured network, not its equations.
     - margin
     - Open: not answered in this step.
     - model at every corner (model_bw).
   * - R27
     - The link measurement loses its phase when the eye sits off 0 V.
     - margin
     - Each edge is taken at the preamble's own mid-level, the rising and falling phases are averaged,
       and errors are still counted at 0 V. The eye's height and centre are recorded (doc/failures.md 58).
     - tests/test_link.py (eyes centred at +40 and -40 mV); link at every corner.
   * - G1
     - The servo reads the replica pair's offset as a gm error: about 6 mV sigma against a 40 mV step.
     - margin
     - Not met as hoped. With a 75 mV step the gain spread was 1.8 dB sigma at tt over 12 samples (0.22 dB
       without a servo). A longer replica lost the tracking over corners. The step is now about 150 mV,
       at about 7 % compression, and the spread is about 0.6 dB sigma at tt (8 samples, doc/failures.md
       62). Chopping the
       replica would remove it but needs a clock in the analog path; not done.
     - ac with fixed-seed samples at tt, run through a scratch configuration with a sampled gain row
       (doc/failures.md 62). No row of the specification samples the gain.
   * - G2
     - A copy of the offset loop's OTA cannot drive nb_pa's 3 pF.
     - row
     - The OTA drives only the trim PMOS's gate; the nb_pa diode still drives the tails.
     - stab row stab_servo_pm at every corner.
   * - G3
     - Wake-up becomes a chain of slews and settling.
     - margin
     - Partly met. The diode keeps a 20 uA floor and the servo only trims it, so the tails start from
       the diode, but at ss_hot the trim takes about 50 ns to reach its level, and wake-up there reads
       111.5 ns against 51.9 before the servo (doc/failures.md 66).
     - wake and wakeup_mismatch at every corner.
   * - G4
     - The loop can run away once the replica pair leaves saturation.
     - margin
     - The trim is bounded at 100 uA, and the replica's gates sit near vdd, so its tail keeps more Vds than
       the main tails (doc/failures.md 61). No bench forces an overshoot.
     - startup at every corner.
   * - G5
     - Headroom of the tails at ss, 1.08 V, 0 C, bcs.
     - margin
     - The main second tail keeps 108 mV or more at every corner; gain_high is 67.1 dBohm at ss, 1.08 V, 0 C, bcs.
     - ac records at the margin corners (doc/margins.md).
   * - G6
     - The correction tail's diode sets its Vdsat, whatever its width; cor cannot swing far above vref.
     - margin
     - A diode of its own gave the tail no better current over corners (doc/failures.md 65): it stays on
       the reference line at L = 2 um, sized for its 0.2 V drain. The light's correction now lowers cor,
       where the integrator has room (R23).
     - ac records at every corner; make light-range.
   * - G7
     - An NMOS switch alone cannot pass the reference current at ss_cold, and an open pin may drive
       current into vdd.
     - row
     - A transmission gate, and a bench source whose compliance ends at its own supply, equal to vdd.
     - pdown records the pin's current; every bench runs through the gate.
   * - G8
     - The replica's drains sit above the main pair's.
     - minor
     - None: the main tail's Vds is recorded at every corner, and the servo's figures hold.
     - ac records.
   * - T1
     - After R_F closed on tia_o inside the core, the stability bench opened the TIA loop between L_G's far
       end and the gates. The damping branches run from `in` to `g` inside the core and kept the loop
       closed, so the bench read L_G's path, not the amplifier (7.2 to 8.0 dB that meant nothing).
     - row
     - The inverters' gates are a net and a port of their own (gi), joined to `g` at the top level, and
       the bench opens the loop there, where every path passes (doc/failures.md 69).
     - stab at every corner (whole run); stab_tia at the L_G corners.
   * - T2
     - R_FL fell by 6 % with CFL unchanged, so the low range's feedback zero moves up, and the lighter
       damping first planned took phase from the low range.
     - margin
     - None needed. The damping went back to its first size, and the low range reads at most 0.40 dB of
       peaking at the locked corners and 1.04 dB at ss, 1.08 V, 0 C with bcs passives, with a phase
       margin of 62 deg or more.
     - ac and stab at every corner (whole run); ac at the crossed corners (doc/margins.md).
   * - T3
     - R_FH and R_FL were scaled while the range TG was not, so the range step shrinks (about 8.5 dB
       estimated at ss_cold).
     - margin
     - None needed. R_FL is 2.25u, and the step reads 8.84 dB at ss_cold and 8.56 dB at ss, 1.08 V, 0 C
       with bcs passives, against 8.90 and 8.50 dB before.
     - ac at every corner (whole run); doc/margins.md.
   * - T4
     - Stage 2's loads (1.56u) are no longer the servo's 1.45u unit, so its gain is not a pure ratio
       of like resistors: the rppd's end resistance and its spread enter.
     - minor
     - None. gain_high reads 66.94 dBohm or more at every margin corner and 67.26 dBohm at ff_cold.
       A ratio of whole units (such as 13 loads for 12) would restore the tracking and is left for the
       post-amplifier's own rework.
     - ac at the locked and crossed corners.
   * - D1
     - The datasheet named neither wake-up's reference source nor startup's condition; a small mirror or
       ideal source failed wake-up at ss_hot (worst en phase).
     - row
     - Datasheet states both; no circuit change.
     - wake, startup (bench source only); failing sources: scratch runs.
