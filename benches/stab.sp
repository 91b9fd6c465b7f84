* stab: loop gains by Middlebrook's double injection at each loop's break point
* Receivers (akela_rx_open: the top level with its loop-break points brought out):
*   xa  hi = 1, normal mode (fast = 0): TIA high range, replica, offset loop (normal), integrator,
*       the post-amplifier's gain servo
*   xb  hi = 0, normal mode:            TIA low range
*   xc  hi = 1, fast-settle mode (fast = 1): offset loop (fast)
* Tv = -v(return)/v(forward) with a voltage injected in series; Ti = i/(1 - i) with 1 A injected
* into the forward side, i the current through the break from forward to return;
* T = (Tv Ti - 1)/(Tv + Ti + 2) (benches/measure.py). 20 uA average light. The sweep stops at 30 GHz,
* as far as the device models and the lumped L_G hold.
* Sequencer state: en high, clock stopped low, and the done register held by 1 kOhm from its slave
* latch's two nodes (net5 = Q, net2 = not Q) to the wanted rails. A .nodeset alone does not hold:
* ngspice's direct Newton does not converge on the kit's flops, and the gmin stepping it falls back
* to drops .nodeset, which leaves done cleared. Once the latch sits at those rails the resistors
* carry no current. The post script checks fast and pwr_on at the operating point (within 5 %).
*   (xa and xb held done, normal mode; xc held cleared, fast mode)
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

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let fast_a = v(xa.xrx.fast)
let pwr_a = v(xa.xrx.pwr_on)
let fast_b = v(xb.xrx.fast)
let pwr_b = v(xb.xrx.pwr_on)
let fast_c = v(xc.xrx.fast)
let pwr_c = v(xc.xrx.pwr_on)
wrdata op_stab.txt supply fast_a pwr_a fast_b pwr_b fast_c pwr_c
foreach lp tiah tial rep int ocls oclf srv
  alter @V{$lp}[acmag]=1
  ac dec 100 1e3 3e10
  let tv = -v(r_{$lp})/v(f_{$lp})
  let tv_re = real(tv)
  let tv_im = imag(tv)
  wrdata stab_{$lp}_v.txt tv_re tv_im
  alter @V{$lp}[acmag]=0
  alter @I{$lp}[acmag]=1
  ac dec 100 1e3 3e10
  let ii = i(V{$lp})
  let ti = ii/(1-ii)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata stab_{$lp}_i.txt ti_re ti_im
  alter @I{$lp}[acmag]=0
end
.endc
.end
