* model chain: the whole receiver's transimpedance in the high range, as benches/ac.sp measures it
* One receiver (hi = 1), normal mode, 20 uA average light plus the AC test current, the sequencer's done
* register held by 1 kOhm from its slave latch's two nodes as in benches/ac.sp.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/buffers.spice
.include $ROOT/netlist/akela_rx.spice
.include $ROOT/benches/rx_bench.spice

Vdd  vdd 0 {vdd}
Vbb  vbb 0 {vdd}
Ven  en_s  0 {vdd}
Vclk clk_s 0 0
Vrst rst_s 0 {vdd}
Vhi1 hi1_s 0 {vdd}
* fast_cycles = 10 (1010)
Vf3 f3 0 {vdd}
Vf2 f2 0 0
Vf1 f1 0 {vdd}
Vf0 f0 0 0

Ilh 0 lh dc 20u ac 1
xh vdd vbb 0 lh outp_h outn_h en_s clk_s rst_s hi1_s f3 f2 f1 f0 rdy_h rxb
Rhold_h5 xh.xrx.xcore.xseq.xff_done.net5 vdd 1k
Rhold_h2 xh.xrx.xcore.xseq.xff_done.net2 0 1k

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let fast_h = v(xh.xrx.xcore.fast)
let pwr_h = v(xh.xrx.xcore.pwr_on)
wrdata op_chain.txt supply fast_h pwr_h
ac dec 40 1e5 3e10
let zh = db(v(outp_h) - v(outn_h))
wrdata chain_ac.txt zh
.endc
.end
