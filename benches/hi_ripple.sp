* hi_ripple: ripple on the hi pin's driver supply to outp - outn, both ranges, at the operating point
* Two receivers: xh (hi = 1) and xl (hi = 0), normal mode, 20 uA average light with no AC. The only
* AC source is 1 V on vbb_hi, the supply of the kit buffer that drives hi. The pin's own AC voltage
* (xh.hi, xl.hi) is written with the output, so the post reads the transfer from the pin.
* Sequencer state: the done register is held by 1 kOhm from its slave latch's nodes, as in ac.sp.
.include $ROOT/netlist/akela_rx.spice
.include $ROOT/benches/rx_bench.spice

Vdd  vdd 0 {vdd}
Vbb  vbb 0 {vdd}
Vbh  vbb_hi 0 dc {vdd} ac 1
Ven  en_s  0 {vdd}
Vclk clk_s 0 0
Vrst rst_s 0 {vdd}
Vhi1 hi1_s 0 {vdd}
Vhi0 hi0_s 0 0
* fast_cycles = 10 (1010)
Vf3 f3 0 {vdd}
Vf2 f2 0 0
Vf1 f1 0 {vdd}
Vf0 f0 0 0

Ilh 0 lh dc 20u
Ill 0 ll dc 20u
xh vdd vbb vbb_hi 0 lh outp_h outn_h en_s clk_s rst_s hi1_s f3 f2 f1 f0 rdy_h rxb_hi_supply
xl vdd vbb vbb_hi 0 ll outp_l outn_l en_s clk_s rst_s hi0_s f3 f2 f1 f0 rdy_l rxb_hi_supply
Rhold_h5 xh.xrx.xcore.xseq.xff_done.net5 vdd 1k
Rhold_h2 xh.xrx.xcore.xseq.xff_done.net2 0 1k
Rhold_l5 xl.xrx.xcore.xseq.xff_done.net5 vdd 1k
Rhold_l2 xl.xrx.xcore.xseq.xff_done.net2 0 1k

.control
set wr_singlescale
set wr_vecnames
save vdd vbb_hi outp_h outn_h outp_l outn_l xh.hi xl.hi xh.xrx.xcore.fast xh.xrx.xcore.pwr_on xl.xrx.xcore.fast xl.xrx.xcore.pwr_on
op
let supply = v(vdd)
let fast_h = v(xh.xrx.xcore.fast)
let pwr_h = v(xh.xrx.xcore.pwr_on)
let fast_l = v(xl.xrx.xcore.fast)
let pwr_l = v(xl.xrx.xcore.pwr_on)
wrdata op_hi_ripple.txt supply fast_h pwr_h fast_l pwr_l
ac dec 100 5e5 5e9
let out_h = v(outp_h) - v(outn_h)
let out_l = v(outp_l) - v(outn_l)
let out_h_re = real(out_h)
let out_h_im = imag(out_h)
let pin_h_re = real(v(xh.hi))
let pin_h_im = imag(v(xh.hi))
let out_l_re = real(out_l)
let out_l_im = imag(out_l)
let pin_l_re = real(v(xl.hi))
let pin_l_im = imag(v(xl.hi))
let supply_re = real(v(vbb_hi))
let supply_im = imag(v(vbb_hi))
wrdata hi_ripple.txt out_h_re out_h_im pin_h_re pin_h_im out_l_re out_l_im pin_l_re pin_l_im supply_re supply_im
.endc
.end
