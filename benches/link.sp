* link: two receivers (xh: hi = 1, xl: hi = 0) receive light from en on; bit errors at the slicer
* en rises at 5 ns; from 5.2 ns each photodiode gets balanced 1010 light at the burst's average power
* (20 uA average, 0 <-> 40 uA, 40 ps edges) while the receivers wake and the sequencer's fast window
* runs (fast_cycles = 10: it ends at 130.5 ns, ready rises); the last 16 bits of that light, 143.6 to
* 150 ns, are the measured preamble; from 150 ns one PRBS-7 period (127 bits) at 2.5 Gb/s. Steps of at
* most 20 ps, to 202 ns (doc/design_review.rst, R11). benches/link.py reads link.dat (time, outp - outn
* of each receiver, en at the pin, ready of each), checks that ready rose before the data, regenerates
* the bits and prints errors_high and errors_low. The light sources below are written by
* `python3 benches/link.py --pwl`.
.include $ROOT/netlist/akela_rx.spice
.include $ROOT/benches/rx_bench.spice

Vdd  vdd 0 {vdd}
Vbb  vbb 0 {vdd}
Ven  en_s  0 PWL(0 0 5n 0 5.05n {vdd})
Vclk clk_s 0 PULSE(0 {vdd} 0.5n 50p 50p 4.95n 10n)
Vrst rst_s 0 {vdd}
Vhi1 hi1_s 0 {vdd}
Vhi0 hi0_s 0 0
* fast_cycles = 10 (1010)
Vf3 f3 0 {vdd}
Vf2 f2 0 0
Vf1 f1 0 {vdd}
Vf0 f0 0 0

xh vdd vbb 0 lh outp_h outn_h en_s clk_s rst_s hi1_s f3 f2 f1 f0 rdy_h rxb
xl vdd vbb 0 ll outp_l outn_l en_s clk_s rst_s hi0_s f3 f2 f1 f0 rdy_l rxb

* light of receiver h: 1010 from 5.2 ns (362 bits, the last 16 the measured preamble),
* PRBS-7 from 150.0 ns; 0 <-> 40 uA, 40 ps edges (written by benches/link.py --pwl)
Ipre_h 0 lh PULSE(0 40u 5.2n 40p 40p 360p 800p 181)
Idat_h 0 lh PWL(
+ 0n 0u
+ 152.4n 0u
+ 152.44n 40u
+ 152.8n 40u
+ 152.84n 0u
+ 154.8n 0u
+ 154.84n 40u
+ 155.6n 40u
+ 155.64n 0u
+ 157.2n 0u
+ 157.24n 40u
+ 157.6n 40u
+ 157.64n 0u
+ 158n 0u
+ 158.04n 40u
+ 158.4n 40u
+ 158.44n 0u
+ 159.6n 0u
+ 159.64n 40u
+ 161.2n 40u
+ 161.24n 0u
+ 162n 0u
+ 162.04n 40u
+ 162.4n 40u
+ 162.44n 0u
+ 163.6n 0u
+ 163.64n 40u
+ 164n 40u
+ 164.04n 0u
+ 164.4n 0u
+ 164.44n 40u
+ 165.2n 40u
+ 165.24n 0u
+ 166n 0u
+ 166.04n 40u
+ 167.2n 40u
+ 167.24n 0u
+ 167.6n 0u
+ 167.64n 40u
+ 168n 40u
+ 168.04n 0u
+ 168.4n 0u
+ 168.44n 40u
+ 168.8n 40u
+ 168.84n 0u
+ 169.6n 0u
+ 169.64n 40u
+ 171.6n 40u
+ 171.64n 0u
+ 172n 0u
+ 172.04n 40u
+ 172.4n 40u
+ 172.44n 0u
+ 174n 0u
+ 174.04n 40u
+ 175.2n 40u
+ 175.24n 0u
+ 176.4n 0u
+ 176.44n 40u
+ 176.8n 40u
+ 176.84n 0u
+ 177.6n 0u
+ 177.64n 40u
+ 178n 40u
+ 178.04n 0u
+ 178.8n 0u
+ 178.84n 40u
+ 179.6n 40u
+ 179.64n 0u
+ 180n 0u
+ 180.04n 40u
+ 180.8n 40u
+ 180.84n 0u
+ 181.2n 0u
+ 181.24n 40u
+ 181.6n 40u
+ 181.64n 0u
+ 182n 0u
+ 182.04n 40u
+ 182.8n 40u
+ 182.84n 0u
+ 183.2n 0u
+ 183.24n 40u
+ 184.8n 40u
+ 184.84n 0u
+ 185.2n 0u
+ 185.24n 40u
+ 186n 40u
+ 186.04n 0u
+ 187.2n 0u
+ 187.24n 40u
+ 188n 40u
+ 188.04n 0u
+ 188.4n 0u
+ 188.44n 40u
+ 188.8n 40u
+ 188.84n 0u
+ 189.6n 0u
+ 189.64n 40u
+ 190n 40u
+ 190.04n 0u
+ 190.4n 0u
+ 190.44n 40u
+ 191.6n 40u
+ 191.64n 0u
+ 192n 0u
+ 192.04n 40u
+ 193.2n 40u
+ 193.24n 0u
+ 194n 0u
+ 194.04n 40u
+ 194.8n 40u
+ 194.84n 0u
+ 195.6n 0u
+ 195.64n 40u
+ 196n 40u
+ 196.04n 0u
+ 196.4n 0u
+ 196.44n 40u
+ 196.8n 40u
+ 196.84n 0u
+ 197.2n 0u
+ 197.24n 40u
+ 197.6n 40u
+ 197.64n 0u
+ 198n 0u
+ 198.04n 40u
+ 200.8n 40u
+ 200.84n 0u )
* light of receiver l: 1010 from 5.2 ns (362 bits, the last 16 the measured preamble),
* PRBS-7 from 150.0 ns; 0 <-> 40 uA, 40 ps edges (written by benches/link.py --pwl)
Ipre_l 0 ll PULSE(0 40u 5.2n 40p 40p 360p 800p 181)
Idat_l 0 ll PWL(
+ 0n 0u
+ 152.4n 0u
+ 152.44n 40u
+ 152.8n 40u
+ 152.84n 0u
+ 154.8n 0u
+ 154.84n 40u
+ 155.6n 40u
+ 155.64n 0u
+ 157.2n 0u
+ 157.24n 40u
+ 157.6n 40u
+ 157.64n 0u
+ 158n 0u
+ 158.04n 40u
+ 158.4n 40u
+ 158.44n 0u
+ 159.6n 0u
+ 159.64n 40u
+ 161.2n 40u
+ 161.24n 0u
+ 162n 0u
+ 162.04n 40u
+ 162.4n 40u
+ 162.44n 0u
+ 163.6n 0u
+ 163.64n 40u
+ 164n 40u
+ 164.04n 0u
+ 164.4n 0u
+ 164.44n 40u
+ 165.2n 40u
+ 165.24n 0u
+ 166n 0u
+ 166.04n 40u
+ 167.2n 40u
+ 167.24n 0u
+ 167.6n 0u
+ 167.64n 40u
+ 168n 40u
+ 168.04n 0u
+ 168.4n 0u
+ 168.44n 40u
+ 168.8n 40u
+ 168.84n 0u
+ 169.6n 0u
+ 169.64n 40u
+ 171.6n 40u
+ 171.64n 0u
+ 172n 0u
+ 172.04n 40u
+ 172.4n 40u
+ 172.44n 0u
+ 174n 0u
+ 174.04n 40u
+ 175.2n 40u
+ 175.24n 0u
+ 176.4n 0u
+ 176.44n 40u
+ 176.8n 40u
+ 176.84n 0u
+ 177.6n 0u
+ 177.64n 40u
+ 178n 40u
+ 178.04n 0u
+ 178.8n 0u
+ 178.84n 40u
+ 179.6n 40u
+ 179.64n 0u
+ 180n 0u
+ 180.04n 40u
+ 180.8n 40u
+ 180.84n 0u
+ 181.2n 0u
+ 181.24n 40u
+ 181.6n 40u
+ 181.64n 0u
+ 182n 0u
+ 182.04n 40u
+ 182.8n 40u
+ 182.84n 0u
+ 183.2n 0u
+ 183.24n 40u
+ 184.8n 40u
+ 184.84n 0u
+ 185.2n 0u
+ 185.24n 40u
+ 186n 40u
+ 186.04n 0u
+ 187.2n 0u
+ 187.24n 40u
+ 188n 40u
+ 188.04n 0u
+ 188.4n 0u
+ 188.44n 40u
+ 188.8n 40u
+ 188.84n 0u
+ 189.6n 0u
+ 189.64n 40u
+ 190n 40u
+ 190.04n 0u
+ 190.4n 0u
+ 190.44n 40u
+ 191.6n 40u
+ 191.64n 0u
+ 192n 0u
+ 192.04n 40u
+ 193.2n 40u
+ 193.24n 0u
+ 194n 0u
+ 194.04n 40u
+ 194.8n 40u
+ 194.84n 0u
+ 195.6n 0u
+ 195.64n 40u
+ 196n 40u
+ 196.04n 0u
+ 196.4n 0u
+ 196.44n 40u
+ 196.8n 40u
+ 196.84n 0u
+ 197.2n 0u
+ 197.24n 40u
+ 197.6n 40u
+ 197.64n 0u
+ 198n 0u
+ 198.04n 40u
+ 200.8n 40u
+ 200.84n 0u )

* reltol 1e-3 and 20 ps steps: at tt the sampled eye moved by 0.3 mV (of 46 mV high, 12 mV low) and the
* decision phase by 2 ps against 1e-4 and 10 ps, and a run takes 10 core-minutes instead of 23
.option reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save time outp_h outn_h outp_l outn_l rdy_h rdy_l xh.en
tran 20p 202n 0 20p
let d_high = v(outp_h) - v(outn_h)
let d_low = v(outp_l) - v(outn_l)
let en_pin = v(xh.en)
let ready_high = v(rdy_h)
let ready_low = v(rdy_l)
wrdata link.dat d_high d_low en_pin ready_high ready_low
.endc
.end
