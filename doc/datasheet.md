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
Figures of the clean-clone CI run of commit 0573a13 (`signoff run signoff/akela_rx.toml`, SIGNOFF PASS).

| row | limit | unit | from | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| gain_high | >= 66 | dBohm | TIA core extracted | 67.59 | 68.11 | 66.77 | 67.23 |
| bw_high | >= 1.5 | GHz | TIA core extracted | 2.006 | 1.661 | 1.904 | 1.948 |
| peak_high | <= 1.5 | dB | TIA core extracted | 4.455e-06 | 0.01278 | 0.003948 | 0.0 |
| noise_high | <= 450 | nA | TIA core extracted | 332.5 | 350.6 | 378.2 | 326.8 |
| func_tt_high | <= 0 | bits | TIA core extracted | 0.0 |  |  |  |
| func_high | <= 0 | bits | TIA core extracted | 0.0 | 0.0 | 0.0 | 0.0 |
| power_high | <= 14 | mW | TIA core extracted | 7.804 |  |  |  |
| stab_tia_pm_high | >= 45 | deg | TIA core extracted | 74.4 | 74.57 | 77.01 | 75.31 |
| stab_tia_gm_high | >= 6 | dB | TIA core extracted | 52.08 | 11.27 | 53.85 | 51.59 |
| wakeup | <= 200 | ns | TIA core extracted | 126.165 | 126.535 | 51.988 | 125.984 |
| wakeup_mismatch | <= 200 | ns | TIA core extracted | 126.2 (worst of 10) | 126.6 (worst of 10) | 126.4 (worst of 10) | 126 (worst of 10) |
| model_bw | <= 10 | % | model | 0.445 | 4.308 | 0.06117 | 0.1551 |
| bw_high_stretch | >= 2 (stretch) | GHz | TIA core extracted | 2.006 | 1.661 x | 1.904 x | 1.948 x |
| eye_stretch | >= 60 (stretch) | % | model | 90.56 | 91.6 | 91.42 | 91.85 |
<!-- /table high -->

**Input range.** With light between 0 and the OMA (average OMA/2), the high range receives 2.5 to
320 uA at tt and 5 to 320 uA at ss_cold with no bit error in the link bench (doc/input_range.md, by
factors of two). Those transients carry no device noise. The input-referred noise of 333 nA at tt and
351 nA at ss_cold needs about 4.7 and 4.9 uA for Q = 7, which is the binding low end. At 640 uA every
error is a zero read as a one, with the output's average 110 to 150 mV positive. Whether the TIA clips
or the offset loop runs out of range there was not probed.

![eye, high range, model](img/model_eye_high.png)

## Low range (hi = 0)

<!-- table low -->
Figures of the clean-clone CI run of commit 0573a13 (`signoff run signoff/akela_rx.toml`, SIGNOFF PASS).

| row | limit | unit | from | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| gain_step | 8 to 12 | dB | TIA core extracted | 10.81 | 8.88 | 10.31 | 11.02 |
| bw_low | >= 1.5 | GHz | TIA core extracted | 1.919 | 1.877 | 1.888 | 2.036 |
| peak_low | <= 1.5 | dB | TIA core extracted | 3.248e-06 | 0.01449 | 0.009049 | 0.0 |
| func_tt_low | <= 0 | bits | TIA core extracted | 0.0 |  |  |  |
| func_low | <= 0 | bits | TIA core extracted | 0.0 | 0.0 | 0.0 | 0.0 |
| power_low | <= 14 | mW | TIA core extracted | 7.798 |  |  |  |
| stab_tia_pm_low | >= 45 | deg | TIA core extracted | 83.41 | 71.2 | 74.81 | 92.3 |
| stab_tia_gm_low | >= 6 | dB | TIA core extracted | 49.45 | 54.06 | 52.01 | 47.95 |
<!-- /table low -->

**Input range.** The low range receives 10 to 1280 uA at both tt and ss_cold (doc/input_range.md). At
5 uA the residual offset at the slicer, about 2 mV, is comparable to the 4 mV swing. The low range's
noise was not simulated, so its noise-limited low end is not given. Between them the two ranges cover
2.5 (noise: about 5) to 1280 uA, and they overlap from 10 to 320 uA.

![eye, low range, model](img/model_eye_low.png)

## Both ranges

<!-- table shared -->
Figures of the clean-clone CI run of commit 0573a13 (`signoff run signoff/akela_rx.toml`, SIGNOFF PASS).

| row | limit | unit | from | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| pdown | <= 10 | uA | TIA core extracted | 2.336 | 1.37 | 1.37 | 5.663 |
| startup | <= 300 | ns | TIA core extracted | 223.3 | 223.7 | 153.7 | 223.2 |
| stab_replica_pm | >= 45 | deg | TIA core extracted | 78.57 | 86.92 | 81.93 | 79.47 |
| stab_ocl_pm_fast | >= 45 | deg | TIA core extracted | 78.84 | 80.57 | 78.73 | 77.98 |
| stab_ocl_pm_slow | >= 45 | deg | TIA core extracted | 89.81 | 89.84 | 90.36 | 89.8 |
| stab_int_pm | >= 45 | deg | TIA core extracted | 78.62 | 83.77 | 79.75 | 74.86 |
| seq_bench | <= 0 | checks | RTL, Icarus | 0.0 |  |  |  |
| seq_reset | <= 0 | outputs | RTL and gates, Icarus | 0.0 |  |  |  |
| seq_routed | <= 0 | violations | stock flow, OpenSTA | 0.0 |  |  |  |
| seq_setup_slow | >= 0 | ns | stock flow, OpenSTA | 4.2871 |  |  |  |
| seq_hold_slow | >= 0 | ns | stock flow, OpenSTA | 0.2785 |  |  |  |
| seq_setup_fast | >= 0 | ns | stock flow, OpenSTA | 4.7012 |  |  |  |
| seq_hold_fast | >= 0 | ns | stock flow, OpenSTA | 0.1174 |  |  |  |
| seq_derate | >= 5 | % | stock flow, OpenSTA | 5.0 |  |  |  |
<!-- /table shared -->

Power-down is taken with en low and the clock running, at 100 C. Asleep, the reference pin's path is
open: the pdown bench records about 1 nA into the pin at 100 C (iref_pin_ua), so a hundred sleeping lanes
draw no reference current. The sequencer's rows are those of its
RTL and gate netlist in Icarus and of the stock OpenROAD flow on the kit's cells (doc/seq_flow.md). They
stand in the tt column because no analog corner bears on them; the flow times the kit's slow and fast
corners itself.

![transimpedance](img/ac_response.png)

The eyes are the model's, with noise shaped from the .noise densities and a fixed seed (doc/model.md).
The transimpedance curves are the ac bench's at the four corners of the same run.
