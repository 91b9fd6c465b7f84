* startup: a 100 ns supply ramp from 0 with en high and rst_n low through the ramp
* vdd (the IP) and vbb (the bench's buffers) ramp together; en follows vbb (en high); rst_n is
* released at 100 ns; the bench clock runs at 100 MHz; dark input. startup_post.py reads the bias
* currents that the mirrors set from iref (the integrator's tail, 1:1; the correction pair's tail,
* 12:1; the vref branch, 2:1) against their absolute targets and the output offset, from the ramp's
* start.
.include $ROOT/netlist/akela_rx.spice
.include $ROOT/benches/rx_bench.spice

Vdd  vdd 0 pwl(0 0 100n {vdd})
Vbb  vbb 0 pwl(0 0 100n {vdd})
Vclk clk_s 0 pulse(0 {vdd} 2.5n 50p 50p 4.95n 10n)
Vrst rst_s 0 pwl(0 0 100n 0 100.05n {vdd})
Vhi1 hi1_s 0 {vdd}
Vf3 f3 0 {vdd}
Vf2 f2 0 0
Vf1 f1 0 {vdd}
Vf0 f0 0 0
Ilh 0 lh dc 0
xh vdd vbb 0 lh outp_h outn_h vbb clk_s rst_s hi1_s f3 f2 f1 f0 rdy_h rxb

* reltol 1e-3 and 100 ps steps: at tt settle_ns read 223.3 against 223.2 with 1e-4 and 20 ps, in
* 2.3 core-minutes instead of 8
.option reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save time outp_h outn_h vdd rdy_h @n.xh.xrx.xcore.xocl.xmto.nsg13_lv_nmos[ids] @n.xh.xrx.xcore.xpa.xmtc.nsg13_lv_nmos[ids] @n.xh.xrx.xcore.xbias.xmvs.nsg13_lv_nmos[ids]
tran 100p 350n 0 100p
let supply = v(vdd)
let outp = v(outp_h)
let outn = v(outn_h)
let i_ota = @n.xh.xrx.xcore.xocl.xmto.nsg13_lv_nmos[ids]
let i_cor = @n.xh.xrx.xcore.xpa.xmtc.nsg13_lv_nmos[ids]
let i_vref = @n.xh.xrx.xcore.xbias.xmvs.nsg13_lv_nmos[ids]
wrdata startup.txt supply outp outn i_ota i_cor i_vref
.endc
.end
