* model core: admittances of the TIA core at its operating point, high range and then, after alterparam, low
* One receiver split into blocks (model/decks/blocks.spice); R_F closes on tia_o inside the core.
* Inductors of 1 kH join the two sides of each split net: they carry the DC and are open at the measuring
* frequency. The core's nets are S-parameter ports through 1 F (model/spice.py turns S into Y), in this
* order: in, g, tia_o, nl (the range TG's far side), vtia, hi, nd and nd2 (between the damping TGs and
* their rppd), hib. ngspice 45 stops responding in sp with ten ports or more, so the bias block's and the
* range driver's own admittances come from model/decks/bias.sp.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/buffers.spice
.include $ROOT/model/decks/blocks.spice
.param hi = 1

Vdd vdd 0 {vdd}
Vhs hs 0 {hi * vdd}
xs vdd 0 iref d_hi hs rx_supplies
xr vdd 0 iref outp outn c_in c_g c_o c_rep c_vtia c_hi b_vtia p_in p_rep cor cor rx_blocks
* the photodiode's average current, 20 uA
Iph 0 c_in dc 20u

Lig c_in c_g 1k
Lpa c_o p_in 1k
Lrp c_rep p_rep 1k
Lvt c_vtia b_vtia 1k
Lhi c_hi d_hi 1k

C1 c_in a1 1
V1 a1 0 dc 0 ac 1 portnum 1 z0 50
C2 c_g a2 1
V2 a2 0 dc 0 ac 1 portnum 2 z0 50
C3 c_o a3 1
V3 a3 0 dc 0 ac 1 portnum 3 z0 50
C4 xr.xtia.nl a4 1
V4 a4 0 dc 0 ac 1 portnum 4 z0 50
C5 c_vtia a5 1
V5 a5 0 dc 0 ac 1 portnum 5 z0 50
C6 c_hi a6 1
V6 a6 0 dc 0 ac 1 portnum 6 z0 50
C7 xr.xtia.nd a7 1
V7 a7 0 dc 0 ac 1 portnum 7 z0 50
C8 xr.xtia.nd2 a8 1
V8 a8 0 dc 0 ac 1 portnum 8 z0 50
C9 xr.xtia.hib a9 1
V9 a9 0 dc 0 ac 1 portnum 9 z0 50

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
op
let tia_o = v(c_o)
let in = v(c_in)
let vtia = v(c_vtia)
let hi = v(d_hi)
wrdata op_core_high.txt tia_o in vtia hi
* one frequency near the band edge: model/tia.py takes G + jwC from it
sp lin 1 1e9 1e9
write core_high.raw

alterparam hi = 0
reset
op
let tia_o = v(c_o)
let in = v(c_in)
let vtia = v(c_vtia)
let hi = v(d_hi)
wrdata op_core_low.txt tia_o in vtia hi
sp lin 1 1e9 1e9
write core_low.raw
.endc
.end
