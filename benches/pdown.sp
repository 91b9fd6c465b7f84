* pdown: power-down supply current, en low, dark input, bench clock running at 100 MHz
* The row runs this at 100 C at every corner. pdown_post.py averages the IP's supply current
* (vdd alone: the bench's buffers and reference current have their own supplies) from 20 to 100 ns,
* eight clock periods, and fails unless pwr_on stayed low. It also records the reference pin's current,
* which the row excludes.
.include $ROOT/netlist/akela_rx.spice
.include $ROOT/benches/rx_bench.spice

Vdd  vdd 0 {vdd}
Vbb  vbb 0 {vdd}
Ven  en_s  0 0
Vclk clk_s 0 pulse(0 {vdd} 2.5n 50p 50p 4.95n 10n)
Vrst rst_s 0 {vdd}
Vhi1 hi1_s 0 {vdd}
Vf3 f3 0 {vdd}
Vf2 f2 0 0
Vf1 f1 0 {vdd}
Vf0 f0 0 0
Ilh 0 lh dc 0
xh vdd vbb 0 lh outp_h outn_h en_s clk_s rst_s hi1_s f3 f2 f1 f0 rdy_h rxb

.control
set wr_singlescale
set wr_vecnames
save time vdd vdd#branch xh.xrx.xcore.pwr_on v.xh.xenv.vrefpin#branch
tran 20p 100n 0 20p
let supply = v(vdd)
let idd = -i(vdd)
let pwr = v(xh.xrx.xcore.pwr_on)
let iref_pin = i(v.xh.xenv.vrefpin)
wrdata pdown.txt supply idd pwr iref_pin
.endc
.end
