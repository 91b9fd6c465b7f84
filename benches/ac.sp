* ac: transimpedance from the photodiode current to outp - outn, both ranges, at the operating point
* Two receivers: xh (hi = 1) and xl (hi = 0), normal mode (fast = 0, pwr_on = 1). Light: 20 uA
* average (the nominal input's mean) plus the AC test current.
* Sequencer state: en high, clock stopped low, and the done register held by 1 kOhm from its slave
* latch's two nodes (net5 = Q, net2 = not Q) to the wanted rails. A .nodeset alone does not hold:
* ngspice's direct Newton does not converge on the kit's flops, and the gmin stepping it falls back
* to drops .nodeset, which leaves done cleared. Once the latch sits at those rails the resistors
* carry no current. The post script checks fast and pwr_on at the operating point (within 5 %).
.include $ROOT/netlist/akela_rx.spice
.include $ROOT/benches/rx_bench.spice

Vdd  vdd 0 {vdd}
Vbb  vbb 0 {vdd}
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

Ilh 0 lh dc 20u ac 1
Ill 0 ll dc 20u ac 1
xh vdd vbb 0 lh outp_h outn_h en_s clk_s rst_s hi1_s f3 f2 f1 f0 rdy_h rxb
xl vdd vbb 0 ll outp_l outn_l en_s clk_s rst_s hi0_s f3 f2 f1 f0 rdy_l rxb
Rhold_h5 xh.xrx.xcore.xseq.xff_done.net5 vdd 1k
Rhold_h2 xh.xrx.xcore.xseq.xff_done.net2 0 1k
Rhold_l5 xl.xrx.xcore.xseq.xff_done.net5 vdd 1k
Rhold_l2 xl.xrx.xcore.xseq.xff_done.net2 0 1k

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let fast_h = v(xh.xrx.xcore.fast)
let pwr_h = v(xh.xrx.xcore.pwr_on)
let fast_l = v(xl.xrx.xcore.fast)
let pwr_l = v(xl.xrx.xcore.pwr_on)
let cm_h = (v(outp_h) + v(outn_h)) / 2
let cm_l = (v(outp_l) + v(outn_l)) / 2
let tia_h = v(xh.xrx.xcore.tia_o)
let tia_l = v(xl.xrx.xcore.tia_o)
let vtia_h = v(xh.xrx.xcore.vtia)
let tail_h = v(xh.xrx.xcore.xpa.ts)
let tail_l = v(xl.xrx.xcore.xpa.ts)
let tail2_h = v(xh.xrx.xcore.xpa.t2)
let tail2_l = v(xl.xrx.xcore.xpa.t2)
let gate_sig_h = v(xh.xrx.xcore.xpa.sig_shift)
let gate_ref_h = v(xh.xrx.xcore.xpa.inn)
let shift_h = v(xh.xrx.xcore.xpa.sig_shift) - v(xh.xrx.xcore.tia_o)
let source_vds_h = v(vdd) - v(xh.xrx.xcore.xpa.sig_shift)
let source_ref_vds_h = v(vdd) - v(xh.xrx.xcore.xpa.rep_shift)
* every tail's current, high range: both stages, the correction pair and the gain servo's replica
let itail1_h = @n.xh.xrx.xcore.xpa.xmt.nsg13_lv_nmos[ids]
let itail2_h = @n.xh.xrx.xcore.xpa.xmt2.nsg13_lv_nmos[ids]
let itailc_h = @n.xh.xrx.xcore.xpa.xmtc.nsg13_lv_nmos[ids]
let itailr_h = @n.xh.xrx.xcore.xpa.xmtr.nsg13_lv_nmos[ids]
wrdata op_ac.txt supply fast_h pwr_h fast_l pwr_l cm_h cm_l tia_h tia_l vtia_h tail_h tail_l tail2_h tail2_l gate_sig_h gate_ref_h shift_h source_vds_h source_ref_vds_h itail1_h itail2_h itailc_h itailr_h
ac dec 40 1e5 3e10
let zh = db(v(outp_h) - v(outn_h))
let zl = db(v(outp_l) - v(outn_l))
* post-amplifier alone: from tia_o (inn carries no signal) through the shifter and both stages
let pa_h = db((v(outp_h) - v(outn_h)) / v(xh.xrx.xcore.tia_o))
let shifter_h = db(v(xh.xrx.xcore.xpa.sig_shift) / v(xh.xrx.xcore.tia_o))
let stage1_h = db((v(xh.xrx.xcore.xpa.an) - v(xh.xrx.xcore.xpa.ap)) / (v(xh.xrx.xcore.xpa.sig_shift) - v(xh.xrx.xcore.xpa.inn)))
let stage2_h = db((v(outn_h) - v(outp_h)) / (v(xh.xrx.xcore.xpa.an) - v(xh.xrx.xcore.xpa.ap)))
wrdata ac_zt.txt zh zl pa_h shifter_h stage1_h stage2_h
.endc
.end
