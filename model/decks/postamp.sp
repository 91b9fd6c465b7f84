* model postamp: the post-amplifier's own response and input admittance at the operating point
* One receiver split into blocks (model/decks/blocks.spice), high range and then, after alterparam, low.
* Vpi drives the post-amplifier's input through 1 F; 1 kH carries the DC from the core's tia_o. The
* reference input sits at AC ground through 1 F, its DC from the replica through 1 kH. The offset loop is
* closed, as in the receiver. After the ac run the devices hold their operating point, and the
* integrator's input pair and loads give the model its offset.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/buffers.spice
.include $ROOT/model/decks/blocks.spice
.param hi = 1

Vdd vdd 0 {vdd}
Vhs hs 0 {hi * vdd}
xs vdd 0 iref hi hs rx_supplies
xr vdd 0 iref outp outn c_in c_g c_o c_rep vtia hi vtia p_in p_rep cor cor rx_blocks
* the photodiode's average current, 20 uA
Iph 0 c_in dc 20u

Lig c_in c_g 1k
Lpa c_o p_in 1k
Lrp c_rep p_rep 1k
Crp p_rep 0 1
Cpi p_in pi 1
Vpi pi 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 10 1e4 2e10
let pa = (v(outp) - v(outn)) / v(p_in)
let shifter = v(xr.xpa.sig_shift) / v(p_in)
let stage1 = (v(xr.xpa.an) - v(xr.xpa.ap)) / (v(xr.xpa.sig_shift) - v(xr.xpa.inn))
let stage2 = (v(outn) - v(outp)) / (v(xr.xpa.an) - v(xr.xpa.ap))
let integrator = v(cor) / (v(outp) - v(outn))
let yin = -i(vpi) / v(p_in)
wrdata postamp_high.txt pa shifter stage1 stage2 integrator yin
let pair_gm = @n.xr.xocl.xmi1.nsg13_lv_nmos[gm]
let pair_id = @n.xr.xocl.xmi1.nsg13_lv_nmos[ids]
let pair_w = @n.xr.xocl.xmi1.nsg13_lv_nmos[w]
let pair_l = @n.xr.xocl.xmi1.nsg13_lv_nmos[l]
let pair_m = @n.xr.xocl.xmi1.nsg13_lv_nmos[mult]
let load_gm = @n.xr.xocl.xml1.nsg13_lv_pmos[gm]
let load_id = @n.xr.xocl.xml1.nsg13_lv_pmos[ids]
let load_w = @n.xr.xocl.xml1.nsg13_lv_pmos[w]
let load_l = @n.xr.xocl.xml1.nsg13_lv_pmos[l]
let load_m = @n.xr.xocl.xml1.nsg13_lv_pmos[mult]
let shift_id = @n.xr.xpa.xmss.nsg13_lv_pmos[ids]
wrdata op_postamp_high.txt pair_gm pair_id pair_w pair_l pair_m load_gm load_id load_w load_l load_m shift_id

alterparam hi = 0
reset
ac dec 10 1e4 2e10
let pa = (v(outp) - v(outn)) / v(p_in)
let shifter = v(xr.xpa.sig_shift) / v(p_in)
let stage1 = (v(xr.xpa.an) - v(xr.xpa.ap)) / (v(xr.xpa.sig_shift) - v(xr.xpa.inn))
let stage2 = (v(outn) - v(outp)) / (v(xr.xpa.an) - v(xr.xpa.ap))
let integrator = v(cor) / (v(outp) - v(outn))
let yin = -i(vpi) / v(p_in)
wrdata postamp_low.txt pa shifter stage1 stage2 integrator yin
.endc
.end
