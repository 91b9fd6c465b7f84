# Akela-RX datasheet

Akela-RX is a duty-cycled optical receiver front end for one photodiode lane, in IHP SG13G2 with sg13_lv
devices. An inverter shunt-feedback TIA with a gate inductor L_G inside its loop turns the photodiode's
current into a voltage, a replica TIA gives the pseudo-differential reference, and a two-stage
resistively loaded post-amplifier drives the slicer. A Miller-integrator loop removes the output offset,
fast while the receiver wakes and slowly afterwards. The whole receiver sleeps at a few microamperes
and is awake within about 130 ns of enable.

The figures below come from ngspice 45. "TIA core extracted" means that the drawn core (both inverters,
the feedback resistors and the range and damping switches) is simulated from its layout's extraction and
every other block from its xschem schematic with estimated wire loads. "model" means the Python model of
doc/model.md, whose parameters are measured by block benches at the same corner. Each table names the
run that made it.

## Pins

| pin | dir | what |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V), 0 to 100 C |
| in | in | photodiode anode: light current flows into the pin. Budgeted source: 100 fF, 50 ohm, 50 fF of pad |
| iref | in | 50 uA into the pin from a reference current source (not counted in the supply current); the path opens while asleep, so the source must tolerate an open pin up to its own supply, at most vdd |
| outp, outn | out | differential output to the slicer, 50 fF per side; light (a 1) gives outp - outn > 0 |
| en | in | asynchronous enable: the analog blocks power up at once (pwr_on = en and rst_n) |
| clk | in | bench clock, 100 MHz; it may run while asleep (gated inside) |
| rst_n | in | asynchronous reset, active low; hold it low while the supply ramps |
| hi | in | 1: high range; 0: low range (8 to 12 dB less transimpedance); characterised driven by sg13g2_buf_1 |
| fast_cycles[3:0] | in | length of the offset loop's fast-settle window; static while awake |
| ready | out | the fast window is over: data may start |

The range input is part of the high range's frequency response. The off low-range damping PMOS couples
`hi` to the L_G tank through its gate, so the driver's output impedance enters the loop. Every figure
below was taken with sg13g2_buf_1 driving `hi`; an ideal source reads about 10 % more bandwidth at tt.

## Wake-up and the start of a burst

From en rising, the sequencer holds the offset loop in its fast-settle mode for fast_cycles + 2 to
fast_cycles + 3 clock periods (120 to 130 ns with fast_cycles = 10 at 100 MHz), then raises ready.

The offset loop nulls whatever the input carries while it settles. A receiver that settles in the dark
nulls the dark output, so a burst that then arrives with 0 and 40 uA levels gives 0 and +120
mV-equivalent instead of +-60 mV, and its zeros sit on the slicer's threshold until the normal-mode loop
(high-pass corner below 1 MHz) moves the threshold, tens of bits later. Balanced 1010 light at the
burst's average power must therefore run from en until ready, repeating the 16-bit 1010 preamble, and
data starts after ready. benches/link.sp does exactly this. The wake-up row itself is taken with dark
input.

![wake-up at tt](img/wake_tt.png)

The trace is the wake bench at tt in the run named below (tools/plot_wake.py). The output settles inside
10 mV about 70 to 80 ns after en, before the fast window ends; the end of the window, 125.5 ns after en,
moves it by less than 5 mV.

## High range (hi = 1)

<!-- table high -->
Figures of the clean-clone .ci/run of commit de121bf with an empty HOME, 2026-12-20 (signoff/akela_rx.toml: SIGNOFF PASS, 36 of 36 spec items and 3 of 3 faults); x marks the corner that signoff's report names for a row not met.

| row | limit | unit | from | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|---|---|
| gain_high | >= 66 | dBohm | TIA core extracted | 68.39 | 69.37 | 69.53 | 67.42 | met |
| bw_high | >= 1.5 | GHz | TIA core extracted | 1.983 | 1.562 | 1.863 | 1.924 | met |
| peak_high | <= 1.5 | dB | TIA core extracted | 0.0 | 0.001359 | 2.455e-05 | 0.0 | met |
| noise_high | <= 450 | nA | TIA core extracted | 341.2 | 354.4 | 363.1 | 342.9 | met |
| func_tt_high | <= 0 | bits | TIA core extracted | 0.0 |  |  |  | met |
| func_high | <= 0 | bits | TIA core extracted | 0.0 | 0.0 | 0.0 | 0.0 | met |
| power_high | <= 14 | mW | TIA core extracted | 10.04 |  |  |  | met |
| stab_tia_pm_high | >= 45 | deg | TIA core extracted | 74.35 | 74.42 | 76.8 | 75.28 | met |
| stab_tia_gm_high | >= 6 | dB | TIA core extracted | 52.09 | 11.3 | 53.93 | 51.59 | met |
| wakeup | <= 200 | ns | TIA core extracted | 79.712 | 91.489 | 111.506 | 64.433 | met |
| wakeup_mismatch | <= 200 | ns | TIA core extracted | 85.91 (worst of 10) | 97.19 (worst of 10) | 114.8 (worst of 10) | 125.9 (worst of 10) | met |
| model_bw | <= 10 | % | model | 0.8475 | 5.425 | 0.5729 | 0.1491 | met |
| bw_high_stretch | >= 2 (stretch) | GHz | TIA core extracted | 1.983 | 1.562 x | 1.863 | 1.924 | stretch, missed |
| eye_stretch | >= 60 (stretch) | % | model | 90.95 | 91.62 | 91.69 | 91.58 | stretch, met |
<!-- /table high -->

**Input range.** At the nominal OMA of 40 uA, the high range receives a steady (average) light of 20 and
40 uA with no bit error at tt and ss_cold, and errs at 80 uA, where the offset loop has run out of range
and the eye sits about 97 mV above the slicer's threshold (make light-range, doc/light_range.md, by
factors of two). The OMA sweep in the same document (2.5 to 320 uA at tt, 5 to 320 uA at ss_cold, no
bit error) was run on the circuit before the gain servo, at commit 0573a13, and was not re-made. Those
transients carry no device noise: the input-referred noise of 341 nA at tt and 354 nA at ss_cold needs
about 4.8 and 5.0 uA of OMA for Q = 7, which is the binding low end.

![eye, high range, model](img/model_eye_high.png)

## Low range (hi = 0)

<!-- table low -->
Figures of the clean-clone .ci/run of commit de121bf with an empty HOME, 2026-12-20 (signoff/akela_rx.toml: SIGNOFF PASS, 36 of 36 spec items and 3 of 3 faults); x marks the corner that signoff's report names for a row not met.

| row | limit | unit | from | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|---|---|
| gain_step | 8 to 12 | dB | TIA core extracted | 10.82 | 8.898 | 10.36 | 11.01 | met |
| bw_low | >= 1.5 | GHz | TIA core extracted | 1.88 | 1.847 | 1.853 | 1.993 | met |
| peak_low | <= 1.5 | dB | TIA core extracted | 0.0 | 0.002631 | 3.318e-05 | 0.0 | met |
| func_tt_low | <= 0 | bits | TIA core extracted | 0.0 |  |  |  | met |
| func_low | <= 0 | bits | TIA core extracted | 0.0 | 0.0 | 0.0 | 0.0 | met |
| power_low | <= 14 | mW | TIA core extracted | 10.05 |  |  |  | met |
| stab_tia_pm_low | >= 45 | deg | TIA core extracted | 83.39 | 71.12 | 74.69 | 92.3 | met |
| stab_tia_gm_low | >= 6 | dB | TIA core extracted | 49.47 | 54.08 | 52.09 | 47.95 | met |
<!-- /table low -->

**Input range.** At the nominal OMA the low range receives a steady light of 80 uA at ss_cold and 160 uA
at tt, where the sweep ended, with no bit error (make light-range, doc/light_range.md). Its OMA sweep, 10 to 1280 uA at both corners, is the record of
commit 0573a13, not re-made. Its input-referred noise, a record of the noise bench, is 961, 795, 925 and
998 nA at tt, ss_cold, ss_hot and ff_cold, so Q = 7 needs about 13.5 uA of OMA at tt.

![eye, low range, model](img/model_eye_low.png)

## Both ranges

<!-- table shared -->
Figures of the clean-clone .ci/run of commit de121bf with an empty HOME, 2026-12-20 (signoff/akela_rx.toml: SIGNOFF PASS, 36 of 36 spec items and 3 of 3 faults); x marks the corner that signoff's report names for a row not met.

| row | limit | unit | from | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|---|---|
| pdown | <= 10 | uA | TIA core extracted | 2.421 | 1.383 | 1.383 | 5.999 | met |
| startup | <= 300 | ns | TIA core extracted | 205.6 | 199.9 | 226.9 | 238.6 | met |
| stab_replica_pm | >= 45 | deg | TIA core extracted | 78.04 | 84.02 | 80.45 | 79.5 | met |
| stab_ocl_pm_fast | >= 45 | deg | TIA core extracted | 78.91 | 81.07 | 78.87 | 77.43 | met |
| stab_ocl_pm_slow | >= 45 | deg | TIA core extracted | 89.76 | 89.75 | 89.67 | 89.75 | met |
| stab_int_pm | >= 45 | deg | TIA core extracted | 78.01 | 83.48 | 79.75 | 74.39 | met |
| seq_bench | <= 0 | checks | RTL, Icarus | 0.0 |  |  |  | met |
| seq_reset | <= 0 | outputs | RTL and gates, Icarus | 0.0 |  |  |  | met |
| seq_routed | <= 0 | violations | stock flow, OpenSTA | 0.0 |  |  |  | met |
| seq_setup_slow | >= 0 | ns | stock flow, OpenSTA | 4.2871 |  |  |  | met |
| seq_hold_slow | >= 0 | ns | stock flow, OpenSTA | 0.2785 |  |  |  | met |
| seq_setup_fast | >= 0 | ns | stock flow, OpenSTA | 4.7012 |  |  |  | met |
| seq_hold_fast | >= 0 | ns | stock flow, OpenSTA | 0.1174 |  |  |  | met |
| seq_derate | >= 5 | % | stock flow, OpenSTA | 5.0 |  |  |  | met |
<!-- /table shared -->

Power-down is taken with en low and the clock running, at 100 C. Asleep, the reference pin's path is
open: the pdown bench records 0.005 to 0.25 uA into the pin at 100 C (iref_pin_ua, the most at ff), where
the bias took the whole 50 uA before. The sequencer's rows are those of its
RTL and gate netlist in Icarus and of the stock OpenROAD flow on the kit's cells (doc/seq_flow.md). They
stand in the tt column because no analog corner bears on them; the flow times the kit's slow and fast
corners itself.

![transimpedance](img/ac_response.png)

The eyes are the model's, with noise shaped from the .noise densities and a fixed seed (doc/model.md).
The transimpedance curves are the ac bench's at the four corners of the same run.
