* wake: wake-up from power-down with dark input, high range, the sequencer at transistor level
* en rises at 5 ns through the bench's kit buffer; 300 ns at steps of at most 100 ps. The bench clock
* (100 MHz, rising edges at 0.5 + 10 k ns) runs throughout; fast_cycles = 10, so the sequencer ends the
* fast window at its 13th gated edge, 130.5 ns (125.5 ns after en). benches/wakeup.py reads wake.dat
* (time, en at the pin, outp, outn, vdd) and prints wakeup_ns; it fails a run whose output common
* mode never leaves vdd.
.include $ROOT/netlist/akela_rx.spice
.include $ROOT/benches/rx_bench.spice

Vdd  vdd 0 {vdd}
Vbb  vbb 0 {vdd}
* en: low, rising at 5 ns with a 50 ps edge (the buffer gives the edge at the pin)
Ven  en_s  0 PWL(0 0 5n 0 5.05n {vdd})
Vclk clk_s 0 PULSE(0 {vdd} 0.5n 50p 50p 4.95n 10n)
Vrst rst_s 0 {vdd}
Vhi1 hi1_s 0 {vdd}
* fast_cycles = 10 (1010)
Vf3 f3 0 {vdd}
Vf2 f2 0 0
Vf1 f1 0 {vdd}
Vf0 f0 0 0
* dark photodiode
Ilh 0 lh dc 0
xh vdd vbb 0 lh outp outn en_s clk_s rst_s hi1_s f3 f2 f1 f0 rdy rxb

* reltol 1e-3 here, not the project's 1e-4: at tt the wake-up time moved by 0.04 ns and the residual
* offset not at all, and a run takes 1.8 core-minutes instead of 6.7 (44 runs a sign-off)
.option reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save time vdd outp outn xh.en
tran 100p 300n 0 100p
let en_pin = v(xh.en)
let supply = v(vdd)
wrdata wake.dat en_pin outp outn supply
.endc
.end
