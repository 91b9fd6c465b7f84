* noise: input-referred noise current of both ranges, .noise integrated from 1 MHz to 1.5 GHz
* Two receivers: xh (hi = 1) and xl (hi = 0), normal mode, 20 uA average light each. The high range's
* figure is judged; the low range's is printed as a record. .noise is a small-signal analysis at the
* operating point; with the clock stopped no clocked circuit is active, so no periodic noise is
* missing from it.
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
wrdata op_noise.txt supply fast_h pwr_h fast_l pwr_l

* HIGH RANGE
noise v(outp_h, outn_h) Ilh lin 3000 1e6 1.5e9 1
setplot noise1
wrdata noise_density.txt inoise_spectrum
setplot noise2
* every device's integrated share, for the shifters' record in benches/noise_post.py
set filetype=ascii
write noise_contrib.raw
let irn = inoise_total
let irn2 = inoise_total
wrdata noise_total.txt irn irn2

* LOW RANGE
noise v(outp_l, outn_l) Ill lin 3000 1e6 1.5e9 1
setplot noise3
wrdata noise_density_low.txt inoise_spectrum
setplot noise4
let irn = inoise_total
let irn2 = inoise_total
wrdata noise_total_low.txt irn irn2

* HIGH RANGE AGAIN, ON A LOG GRID
* ngspice's own integral only, for the post's check where the linear grid's comes out nan: its
* power-law integration gave one device (the gain servo's I_x source) a nan on that grid at tt, while
* every density it wrote was finite. The log grid stops one step short of 1.5 GHz.
noise v(outp_h, outn_h) Ilh dec 100 1e6 1.5e9
setplot noise6
let irn = inoise_total
let irn2 = inoise_total
wrdata noise_total_dec.txt irn irn2
.endc
.end
