* seq_tr: transistor-level sanity deck of the wake-up sequencer alone (build/netlist/seq.spice, kit
* cell netlists), typical corner. Run from a folder holding the kit's .spiceinit (sourcepath = the
* repository root):  ngspice -b <repo>/benches/seq_tr.sp
* Checks: pwr_on, fast and ready timing after en rises with fast_cycles = 10; supply current of the
* sequencer while asleep with the 100 MHz clock running, at 27 C and at 100 C (budget <= 3 uA).
* The stimulus buffers have their own supply (vddb), so vdd carries the sequencer alone.
.include build/kit/corner_tt.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlist/seq.spice

Vdd  vdd  0 {vdd}
Vddb vddb 0 {vdd}

* 100 MHz bench clock, 50 ps edges, first rising edge at 5 ns, through a kit buffer
Vclk clk_src 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
xbclk clk clk_src vddb 0 sg13g2_buf_1
* en: low while asleep, rises at 302 ns (2 ns after a rising clock edge), 50 ps edge, through a buffer
Ven en_src 0 PWL(0 0 302n 0 302.05n {vdd})
xben en en_src vddb 0 sg13g2_buf_1
* rst_n high, fast_cycles = 10 (1010) from tie-level sources through buffers
Vhi lvl_hi 0 {vdd}
Vlo lvl_lo 0 0
xbrst rst_n lvl_hi vddb 0 sg13g2_buf_1
xbf3  fc3   lvl_hi vddb 0 sg13g2_buf_1
xbf2  fc2   lvl_lo vddb 0 sg13g2_buf_1
xbf1  fc1   lvl_hi vddb 0 sg13g2_buf_1
xbf0  fc0   lvl_lo vddb 0 sg13g2_buf_1

xseq clk rst_n en fc3 fc2 fc1 fc0 pwr_on fast ready vdd 0 seq
* loads: wire to the analog blocks (~100 um) and a few gates there
xcl1 pwr_on 0 cparasitic c=20f
xcl2 fast   0 cparasitic c=20f
xcl3 ready  0 cparasitic c=10f

.option method=gear reltol=1e-4
.save v(clk) v(en) v(pwr_on) v(fast) v(ready) i(Vdd)
.control
let vh = 0.6
foreach tc 27 100
  option temp=$tc
  tran 20p 460n 0 20p
  meas tran iq_avg avg i(Vdd) from=200n to=300n
  meas tran t_en when v(en)=0.6 rise=1
  meas tran t_pwr when v(pwr_on)=0.6 rise=1
  meas tran t_fast_up when v(fast)=0.6 rise=1
  meas tran t_fast_dn when v(fast)=0.6 fall=1
  meas tran t_ready when v(ready)=0.6 rise=1
  let idd_asleep_ua = -iq_avg*1e6
  let pwr_on_delay_ps = (t_pwr - t_en)*1e12
  let fast_ns = (t_fast_dn - t_en)*1e9
  let ready_ns = (t_ready - t_en)*1e9
  echo "temp = $tc"
  print idd_asleep_ua pwr_on_delay_ps fast_ns ready_ns
end
.endc
.end
