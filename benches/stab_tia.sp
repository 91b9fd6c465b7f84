* stab_tia: the TIA's two loop gains alone, as benches/stab.sp measures them, for the margin corners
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
foreach lp tiah tial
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
