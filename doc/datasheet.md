# Akela-RX datasheet

A duty-cycled optical receiver front end for one photodiode lane, IHP SG13G2, sg13_lv devices. The
receiver's figures come from ngspice 45 with the TIA core extracted from its drawn layout and the other
blocks from their xschem schematics with estimated wire loads; none comes from the model yet. The figures
per corner are in the README's table of results, which names its run. This page states what a user of
the block needs, per range.

## Pins

| pin | dir | what |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V), 0 to 100 C |
| in | in | photodiode anode: light current flows into the pin. Budgeted source: 100 fF, 50 ohm, 50 fF of pad |
| iref | in | 50 uA into the pin from a reference current source (not counted in the supply current) |
| outp, outn | out | differential output to the slicer, 50 fF per side; light (a 1) gives outp - outn > 0 |
| en | in | asynchronous enable: the analog blocks power up at once (pwr_on = en and rst_n) |
| clk | in | bench clock, 100 MHz; it may run while asleep (gated inside) |
| rst_n | in | asynchronous reset, active low; hold it low while the supply ramps |
| hi | in | 1: high range; 0: low range (8 to 12 dB less transimpedance) |
| fast_cycles[3:0] | in | length of the offset loop's fast-settle window; static while awake |
| ready | out | the fast window is over: data may start |

## Wake-up and the start of a burst

From en rising, the sequencer holds the offset loop in its fast-settle mode for fast_cycles + 2 to
fast_cycles + 3 clock periods (120 to 130 ns with fast_cycles = 10 at 100 MHz), then raises ready.

**Light during the fast window.** The offset loop nulls whatever the input carries while it settles. A
receiver that settles in the dark nulls the dark output; a burst that then arrives with 0 and 40 uA
levels gives 0 and +120 mV-equivalent, not +-60 mV, and its zeros sit on the slicer's threshold until the
normal-mode loop (high-pass corner below 1 MHz) moves the threshold, tens of bits later. So **balanced
1010 light at the burst's average power must run from en until ready**, repeating the 16-bit 1010
preamble, and data starts after ready. benches/link.sp does exactly this; the wake-up row itself is taken
with dark input, as the specification defines it.

## Per range

| | high range (hi = 1) | low range (hi = 0) |
|---|---|---|
| midband transimpedance, 50 MHz | row gain_high, at least 66 dBOhm | row gain_step: 8 to 12 dB below the high range |
| -3 dB bandwidth | at least 1.5 GHz | at least 1.5 GHz |
| peaking | at most 1.5 dB | at most 1.5 dB |
| input-referred noise, 1 MHz to 1.5 GHz | at most 450 nA rms | not specified |
| bit errors, 2.5 Gb/s PRBS-7, 20 uA average, 40 uA pp | 0 | 0 |
| active power, 1.2 V, 27 C, tt | at most 14 mW | at most 14 mW |

Power-down (en low, clock running): at most 10 uA from vdd at 100 C. Wake-up with dark input: at most
200 ns to |outp - outn| within 10 mV, with the output common mode settled.

The measured values per corner and range, and the rows not met, are in the README's table and in
signoff/pending.
