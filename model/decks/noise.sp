* model noise: noise densities of the TIA core and of the post-amplifier at the operating point
* One receiver split into blocks (model/decks/blocks.spice), high range and then, after alterparam, low.
* The core's in and g sit at AC ground through 1 F and its tia_o through 1 F and Vso, so Hso turns
* the inverter's short-circuit noise current into a voltage (1 V per A, noiseless). R_F closes on tia_o
* inside the core, so its thermal current reaches the short too; model/noise.py takes it back out. The post-amplifier's
* input sits at AC ground through 1 F and Vpi; its reference input stays on the replica, and the offset
* loop is closed, as in the receiver. Inductors of 1 kH carry the DC across the split nets.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/buffers.spice
.include $ROOT/model/decks/blocks.spice
.param hi = 1

Vdd vdd 0 {vdd}
Vhs hs 0 {hi * vdd}
xs vdd 0 iref hi hs rx_supplies
xr vdd 0 iref outp outn c_in c_g c_o rep vtia hi vtia p_in rep cor cor rx_blocks
* the photodiode's average current, 20 uA
Iph 0 c_in dc 20u

Lig c_in c_g 1k
Lpa c_o p_in 1k
Cin c_in 0 1
Cg  c_g 0 1
Co  c_o so 1
Vso so 0 dc 0 ac 1
Hso nso 0 Vso 1
Cpi p_in pi 1
Vpi pi 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
noise v(nso) Vso dec 10 1e6 2e10
setplot noise1
let channel = onoise_spectrum
wrdata noise_channel_high.txt channel
* pts_per_summary = 1 keeps every device's density, for the shifters' share
noise v(outp, outn) Vpi dec 10 1e6 2e10 1
setplot noise3
let postamp = onoise_spectrum
let shift_source = onoise_n.xr.xpa.xmss.nsg13_lv_pmos
let shift_resistor = onoise_n.xr.xpa.xrs.nr1
let ref_source = onoise_n.xr.xpa.xmsr.nsg13_lv_pmos
let ref_resistor = onoise_n.xr.xpa.xrsr.nr1
wrdata noise_postamp_high.txt postamp shift_source shift_resistor ref_source ref_resistor

alterparam hi = 0
reset
noise v(nso) Vso dec 10 1e6 2e10
setplot noise5
let channel = onoise_spectrum
wrdata noise_channel_low.txt channel
noise v(outp, outn) Vpi dec 10 1e6 2e10 1
setplot noise7
let postamp = onoise_spectrum
let shift_source = onoise_n.xr.xpa.xmss.nsg13_lv_pmos
let shift_resistor = onoise_n.xr.xpa.xrs.nr1
let ref_source = onoise_n.xr.xpa.xmsr.nsg13_lv_pmos
let ref_resistor = onoise_n.xr.xpa.xrsr.nr1
wrdata noise_postamp_low.txt postamp shift_source shift_resistor ref_source ref_resistor
.endc
.end
