* wake: wake-up from power-down with dark input, high range, the sequencer at transistor level
* en rises at 5 ns through the bench's kit buffer; 300 ns at steps of at most 100 ps, and 20 ps around
* the fast-to-normal change. The bench clock (100 MHz, rising edges at 0.5 + 10 k ns) runs throughout.
* The sequencer ends the fast window at its (fast_cycles + 3)th gated edge: 130.5 ns with fast_cycles =
* 10 (125.5 ns after en). benches/wakeup.py reads wake.dat (time, en at the pin, outp, outn, vdd, fast,
* ready, inn) and prints wakeup_ns and the records of the change; it fails a run whose output common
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

* FAST_CYCLES
* the parameter's four bits, 0 to 15
Vf3 f3 0 {vdd * floor(fast_cycles / 8)}
Vf2 f2 0 {vdd * (floor(fast_cycles / 4) - 2 * floor(fast_cycles / 8))}
Vf1 f1 0 {vdd * (floor(fast_cycles / 2) - 2 * floor(fast_cycles / 4))}
Vf0 f0 0 {vdd * (fast_cycles - 2 * floor(fast_cycles / 2))}

* dark photodiode
Ilh 0 lh dc 0
xh vdd vbb 0 lh outp outn en_s clk_s rst_s hi1_s f3 f2 f1 f0 rdy rxb

* STEPS AROUND THE CHANGE
* Breakpoints every 20 ps for 3 ns from the clock edge that ends the fast window; they hold the step
* there to about 10 ps, where 100 ps would blur the kick of the change. The source drives only its own
* resistor. At tt, 20 ps steps over the whole run read 75.399 ns against this deck's 75.401 (2.59
* against 2.96 mV after the change) and took 15429 steps against 4535; 100 ps throughout took 3903.
.param t_change = {0.5e-9 + 10e-9 * (fast_cycles + 3)}
Vstep step 0 PULSE(0 1m {t_change} 20p 20p 20p 80p 38)
Rstep step 0 1k

* reltol 1e-3 here, not the project's 1e-4: at tt the wake-up time moved by 0.04 ns and the residual
* offset not at all, and a run takes 1.8 core-minutes instead of 6.7 (44 runs a sign-off)
.option reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save time vdd outp outn xh.en xh.xrx.xcore.fast rdy xh.xrx.xcore.xpa.inn
tran 100p 300n 0 100p
let en_pin = v(xh.en)
let supply = v(vdd)
let fast = v(xh.xrx.xcore.fast)
let ready = v(rdy)
let inn = v(xh.xrx.xcore.xpa.inn)
wrdata wake.dat en_pin outp outn supply fast ready inn
.endc
.end
