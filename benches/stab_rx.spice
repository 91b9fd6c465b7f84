* The three receivers of the stability decks, their loop-break sources and the sequencer holds
* (benches/stab.sp, benches/stab_tia.sp). Every break source is zero, a wire and an open, until a deck's
* control block drives it.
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

Ila 0 la dc 20u
Ilb 0 lb dc 20u
Ilc 0 lc dc 20u
* break nets: f_<loop> is the forward side, r_<loop> the return side of each loop's break
xa vdd vbb 0 la op_a on_a en_s clk_s rst_s hi1_s f3 f2 f1 f0 rdy_a
+ r_tiah f_tiah r_rep f_rep r_int f_int f_ocls r_srv f_srv rxb_open
xb vdd vbb 0 lb op_b on_b en_s clk_s rst_s hi0_s f3 f2 f1 f0 rdy_b
+ r_tial f_tial ro_b ro_b co_b co_b co_b so_b so_b rxb_open
xc vdd vbb 0 lc op_c on_c en_s clk_s rst_s hi1_s f3 f2 f1 f0 rdy_c
+ to_c to_c ro_c ro_c r_oclf r_oclf f_oclf so_c so_c rxb_open
* the offset loop (normal) returns from the integrator's output, the same net as r_int
Vj_ocls r_ocls r_int dc 0
Rhold_a5 xa.xrx.xseq.xff_done.net5 vdd 1k
Rhold_a2 xa.xrx.xseq.xff_done.net2 0 1k
Rhold_b5 xb.xrx.xseq.xff_done.net5 vdd 1k
Rhold_b2 xb.xrx.xseq.xff_done.net2 0 1k
Rhold_c5 xc.xrx.xseq.xff_done.net5 0 1k
Rhold_c2 xc.xrx.xseq.xff_done.net2 vdd 1k

* at each break: V<loop> from forward (+) to return (-), I<loop> into the forward side; both zero
* (a wire and an open) except in that loop's own two runs
Vtiah f_tiah r_tiah dc 0 ac 0
Itiah 0 f_tiah dc 0 ac 0
Vtial f_tial r_tial dc 0 ac 0
Itial 0 f_tial dc 0 ac 0
Vrep  f_rep r_rep dc 0 ac 0
Irep  0 f_rep dc 0 ac 0
Vint  f_int r_int dc 0 ac 0
Iint  0 f_int dc 0 ac 0
Vocls f_ocls r_ocls dc 0 ac 0
Iocls 0 f_ocls dc 0 ac 0
Voclf f_oclf r_oclf dc 0 ac 0
Ioclf 0 f_oclf dc 0 ac 0
Vsrv  f_srv r_srv dc 0 ac 0
Isrv  0 f_srv dc 0 ac 0
