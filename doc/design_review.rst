Design review
=============

The plan was reviewed before the first circuit (R1 to R12), read again after the first
integration (S1 to S3), and revised after the first integration (R13 to R17). The change to the
post-amplifier's reference shifter made while closing the corners was reviewed once more, by
reading (F1 to F3). The model, the sequencer's flow, the last faults and the input-range record brought M1 to M4. Each finding is listed with its failing case, its severity, the fix or the
reason for none, and the test or run that covers it.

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
     - make lg-sweep (doc/design-equations.md); make lg-tol (doc/lg_tolerance.md); peak_* at every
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
       the extracted core); make lg-tol, where L_G at -10 % gives 1.36 GHz at ss_cold, short of the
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
