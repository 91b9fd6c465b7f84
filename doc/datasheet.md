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
| iref | in | 50 uA into the pin from a reference current source (not counted in the supply current); the path opens while asleep, so the source must tolerate an open pin up to its own supply, at most vdd. The wake-up figures were taken with a PMOS mirror of W/L 80u/8u (eight fingers) on a supply at vdd as the source. Asleep it sits in triode at that supply; the charge it holds flows into the bias when en closes the path and brings the bias up quickly. With a small mirror (8u/1u) or an ideal source, wake-up at ss, 1.08 V, 100 C fails the 200 ns row when en rises just before a clock edge (the shortest fast window) |
| outp, outn | out | differential output to the slicer, 50 fF per side; light (a 1) gives outp - outn > 0 |
| en | in | asynchronous enable: the analog blocks power up at once (pwr_on = en and rst_n) |
| clk | in | bench clock, 100 MHz; it may run while asleep (gated inside) |
| rst_n | in | asynchronous reset, active low; hold it low while the supply ramps and release it as the ramp ends, with the reference current already flowing (the startup row's condition, under the table of both ranges) |
| hi | in | 1: high range; 0: low range (8 to 12 dB less transimpedance); characterised driven by sg13g2_buf_1 |
| fast_cycles[3:0] | in | length of the offset loop's fast-settle window; static while awake |
| ready | out | the fast window is over: data may start |

The range input is static. It drives about 10 kOhm of poly into a 100 fF capacitor and two local
inverters on the receiver's own supply, which drive the range and damping switches. Its driver's noise
therefore stays out of the signal path: with 1 V of AC on the supply of the sg13g2_buf_1 that drives `hi`,
the transfer from the pin to outp - outn stays below -70 dB in both ranges from 1 MHz to 3 GHz at every
corner (rows hi_ripple_high and hi_ripple_low of the run named below, at most -40 dB). The RC and the drivers'
capacitors give time constants of a few nanoseconds (from their values; no bench switches the range
while awake), so the range should be set before en rises.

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
Figures of the clean-clone .ci/run of commit 748f0a8; x marks the corner that signoff's report names for a row not met.

| row | limit | unit | from | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|---|---|
| gain_high | >= 66 | dBohm | TIA core extracted | 68.24 | 69.23 | 69.34 | 67.26 | met |
| bw_high | >= 1.5 | GHz | TIA core extracted | 2.287 | 1.939 | 2.106 | 2.324 | met |
| peak_high | <= 1.5 | dB | TIA core extracted | 0.6999 | 1.232e-05 | 0.1037 | 0.1025 | met |
| noise_high | <= 450 | nA | TIA core extracted | 342.0 | 361.3 | 368.5 | 342.7 | met |
| func_tt_high | <= 0 | bits | TIA core extracted | 0.0 |  |  |  | met |
| func_high | <= 0 | bits | TIA core extracted | 0.0 | 0.0 | 0.0 | 0.0 | met |
| power_high | <= 14 | mW | TIA core extracted | 10.04 |  |  |  | met |
| stab_tia_pm_high | >= 45 | deg | TIA core extracted | 61.87 | 66.73 | 67.72 | 62.28 | met |
| stab_tia_gm_high | >= 6 | dB | TIA core extracted | 16.36 | 8.602 | 9.265 | 40.86 | met |
| wakeup | <= 200 | ns | TIA core extracted | 77.718 | 90.439 | 106.867 | 65.153 | met |
| wakeup_mismatch | <= 200 | ns | TIA core extracted | 87.49 (worst of 10) | 98.13 (worst of 10) | 111.2 (worst of 10) | 95.14 (worst of 10) | met |
| model_bw | <= 10 | % | model | 0.306 | 1.975 | 0.2307 | 1.361 | met |
| bw_high_stretch | >= 2 (stretch) | GHz | TIA core extracted | 2.287 | 1.939 x | 2.106 | 2.324 | stretch, missed |
| eye_stretch | >= 60 (stretch) | % | model | 86.86 | 89.38 | 85.74 | 89.29 | stretch, met |
<!-- /table high -->

**Input range.** At the nominal OMA of 40 uA, the high range receives a steady (average) light of 20 and
40 uA with no bit error at tt and ss_cold, and errs at 80 uA, where the offset loop has run out of range
and the eye sits about 97 mV above the slicer's threshold (make light-range, doc/light_range.md, by
factors of two). The OMA sweep in the same document (2.5 to 320 uA at tt, 5 to 320 uA at ss_cold, no
bit error) was run on the circuit before the gain servo, at commit 0573a13, and was not re-made. Those
transients carry no device noise: the input-referred noise of 342 nA at tt and 361 nA at ss_cold needs
about 4.8 and 5.1 uA of OMA for Q = 7, which is the binding low end.

![eye, high range, model](img/model_eye_high.png)

## Low range (hi = 0)

<!-- table low -->
Figures of the clean-clone .ci/run of commit 748f0a8; x marks the corner that signoff's report names for a row not met.

| row | limit | unit | from | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|---|---|
| gain_step | 8 to 12 | dB | TIA core extracted | 10.8 | 8.836 | 10.33 | 11.0 | met |
| bw_low | >= 1.5 | GHz | TIA core extracted | 2.281 | 1.977 | 2.127 | 2.378 | met |
| peak_low | <= 1.5 | dB | TIA core extracted | 0.0 | 0.4024 | 0.04391 | 0.0 | met |
| func_tt_low | <= 0 | bits | TIA core extracted | 0.0 |  |  |  | met |
| func_low | <= 0 | bits | TIA core extracted | 0.0 | 0.0 | 0.0 | 0.0 | met |
| power_low | <= 14 | mW | TIA core extracted | 10.05 |  |  |  | met |
| stab_tia_pm_low | >= 45 | deg | TIA core extracted | 69.28 | 62.45 | 63.91 | 76.61 | met |
| stab_tia_gm_low | >= 6 | dB | TIA core extracted | 33.59 | 22.2 | 48.32 | 27.47 | met |
<!-- /table low -->

**Input range.** At the nominal OMA the low range receives a steady light of 80 uA at ss_cold and 160 uA
at tt, where the sweep ended, with no bit error (make light-range, doc/light_range.md). Its OMA sweep, 10 to 1280 uA at both corners, is the record of
commit 0573a13, not re-made. Its input-referred noise, a record of the noise bench, is 983, 810, 945 and
1028 nA at tt, ss_cold, ss_hot and ff_cold, so Q = 7 needs about 13.8 uA of OMA at tt.

![eye, low range, model](img/model_eye_low.png)

## Both ranges

<!-- table shared -->
Figures of the clean-clone .ci/run of commit 748f0a8; x marks the corner that signoff's report names for a row not met.

| row | limit | unit | from | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|---|---|
| pdown | <= 10 | uA | TIA core extracted | 2.464 | 1.389 | 1.389 | 6.256 | met |
| startup | <= 300 | ns | TIA core extracted | 205.6 | 198.0 | 219.1 | 250.9 | met |
| stab_replica_pm | >= 45 | deg | TIA core extracted | 77.7 | 83.77 | 80.16 | 79.16 | met |
| stab_ocl_pm_fast | >= 45 | deg | TIA core extracted | 79.3 | 82.57 | 79.7 | 77.36 | met |
| stab_ocl_pm_slow | >= 45 | deg | TIA core extracted | 89.84 | 89.84 | 89.77 | 89.83 | met |
| stab_int_pm | >= 45 | deg | TIA core extracted | 71.82 | 78.45 | 74.48 | 67.22 | met |
| seq_bench | <= 0 | checks | RTL, Icarus | 0.0 |  |  |  | met |
| seq_reset | <= 0 | outputs | RTL and gates, Icarus | 0.0 |  |  |  | met |
| seq_routed | <= 0 | violations | stock flow, OpenSTA | 0.0 |  |  |  | met |
| seq_setup_slow | >= 0 | ns | stock flow, OpenSTA | 4.2871 |  |  |  | met |
| seq_hold_slow | >= 0 | ns | stock flow, OpenSTA | 0.2785 |  |  |  | met |
| seq_setup_fast | >= 0 | ns | stock flow, OpenSTA | 4.7012 |  |  |  | met |
| seq_hold_fast | >= 0 | ns | stock flow, OpenSTA | 0.1174 |  |  |  | met |
| seq_derate | >= 5 | % | stock flow, OpenSTA | 5.0 |  |  |  | met |
<!-- /table shared -->

startup is timed from the start of a 100 ns ramp of the receiver's supply, with en high, rst_n released as
the ramp ends and the reference current flowing before the ramp (benches/startup.sp). The row is claimed
for that condition alone. At ss, 1.08 V, 100 C, with a reference whose current starts with its own supply
as that supply ramps with vdd, over 100 ns or over 10 ns with rst_n released as the ramp ends, the bias
came up late and the output offset was still outside 10 mV well after ready.

Power-down is taken with en low and the clock running, at 100 C. Asleep, the reference pin's path is
open: the pdown bench records 0.005 to 0.25 uA into the pin at 100 C (iref_pin_ua, the most at ff), where
the bias took the whole 50 uA before. The sequencer's rows are those of its
RTL and gate netlist in Icarus and of the stock OpenROAD flow on the kit's cells (doc/seq_flow.md). They
stand in the tt column because no analog corner bears on them; the flow times the kit's slow and fast
corners itself.

![transimpedance](img/ac_response.png)

The eyes are the model's, with noise shaped from the .noise densities and a fixed seed (doc/model.md).
The transimpedance curves are the ac bench's at the four corners of the same run.
