* power: active supply power after wake-up, both ranges, each receiver on its own supply
* en rises at 5 ns; fast_cycles = 10; the bench clock runs at 100 MHz; light at its 20 uA average.
* power_post.py averages each supply's current from 180 to 220 ns and fails unless ready had risen
* by 180 ns. The 50 uA reference current comes from the bench's own supply and is not counted.
.include $ROOT/netlist/akela_rx.spice
.include $ROOT/benches/rx_bench.spice

Vddh vddh 0 {vdd}
Vddl vddl 0 {vdd}
Vbb  vbb 0 {vdd}
Ven  en_s  0 pwl(0 0 5n 0 5.05n {vdd})
Vclk clk_s 0 pulse(0 {vdd} 2.5n 50p 50p 4.95n 10n)
Vrst rst_s 0 {vdd}
Vhi1 hi1_s 0 {vdd}
Vhi0 hi0_s 0 0
Vf3 f3 0 {vdd}
Vf2 f2 0 0
Vf1 f1 0 {vdd}
Vf0 f0 0 0
Ilh 0 lh dc 20u
Ill 0 ll dc 20u
xh vddh vbb 0 lh outp_h outn_h en_s clk_s rst_s hi1_s f3 f2 f1 f0 rdy_h rxb
xl vddl vbb 0 ll outp_l outn_l en_s clk_s rst_s hi0_s f3 f2 f1 f0 rdy_l rxb

.control
set wr_singlescale
set wr_vecnames
save time vddh vddl#branch vddh#branch rdy_h rdy_l
tran 50p 220n 0 50p
let supply = v(vddh)
let ih = -i(vddh)
let il = -i(vddl)
let ready_h = v(rdy_h)
let ready_l = v(rdy_l)
wrdata power.txt supply ih il ready_h ready_l
.endc
.end
