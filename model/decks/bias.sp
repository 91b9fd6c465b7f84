* model bias: what the core's vtia and hi see outside it, high range and then, after alterparam, low
* One receiver split into blocks (model/decks/blocks.spice). Inductors of 1 kH carry the DC across the
* split nets; the core's side of vtia and hi sits at AC ground through 1 F. The bias block's vtia and the
* range driver's output (a kit buffer, as in benches/rx_bench.spice) are S-parameter ports through 1 F.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/buffers.spice
.include $ROOT/model/decks/blocks.spice
.param hi = 1

Vdd vdd 0 {vdd}
Vhs hs 0 {hi * vdd}
xs vdd 0 iref d_hi hs rx_supplies
xr vdd 0 iref outp outn c_in c_g c_o rep c_vtia c_hi b_vtia c_o rep cor cor rx_blocks
* the photodiode's average current, 20 uA
Iph 0 c_in dc 20u

Lig c_in c_g 1k
Lvt c_vtia b_vtia 1k
Lhi c_hi d_hi 1k
Cvt c_vtia 0 1
Chi c_hi 0 1

C1 b_vtia a1 1
V1 a1 0 dc 0 ac 1 portnum 1 z0 50
C2 d_hi a2 1
V2 a2 0 dc 0 ac 1 portnum 2 z0 50

.control
set filetype=ascii
sp lin 1 1e9 1e9
write bias_high.raw
alterparam hi = 0
reset
sp lin 1 1e9 1e9
write bias_low.raw
.endc
.end
