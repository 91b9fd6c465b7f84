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
.include $ROOT/benches/stab_rx.spice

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
