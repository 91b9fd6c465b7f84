* The receiver's analog blocks wired as in netlist/akela_rx.spice, but with every net between two blocks
* brought out on both sides, so that a deck can join them for the operating point and drive each side
* on its own. Pins c_ are the TIA core's, b_ the bias block's, p_ the post-amplifier's and o_ the
* integrator's. fast is low and pwr_on high: normal mode, the state after wake-up.

.subckt rx_blocks vdd vss iref outp outn
+ c_in c_g c_o c_rep c_vtia c_hi b_vtia p_in p_rep p_cor o_cor
xtia c_in c_g c_g c_o c_rep c_rg c_rg c_vtia vdd vss c_hi tia_core
xbias vdd vss iref vdd b_vtia nb_pa nb_cor nb_ota vref pb_shift bias
xpa vdd vss p_in p_rep outp outn p_cor vref vss nb_pa nb_cor pb_shift vdd p_srv p_srv postamp
xocl vdd vss outp outn vss vdd nb_ota vref o_cor o_cor ocl

* WIRE LOADS OF THE TOP LEVEL
xw_tia_o  p_in   vss cparasitic c=8f
xw_rep_o  p_rep  vss cparasitic c=5f
xw_vtia   b_vtia vss cparasitic c=10f
xw_nb_pa  nb_pa  vss cparasitic c=5f
xw_nb_cor nb_cor vss cparasitic c=5f
xw_nb_ota nb_ota vss cparasitic c=5f
xw_pb_shift pb_shift vss cparasitic c=5f
xw_vref   vref   vss cparasitic c=5f
xw_outp   outp   vss cparasitic c=5f
xw_outn   outn   vss cparasitic c=5f
xw_cor    p_cor  vss cparasitic c=3f

* SLICER LOAD OF THE BENCHES
Cslp outp vss 50f
Csln outn vss 50f
.ends rx_blocks

* The bench's surroundings of one receiver: its reference current and its range driver, a kit buffer
* on the supply as in benches/rx_bench.spice. hi_s is the driver's ideal input level.
.subckt rx_supplies vdd vss iref hi hi_s
Vrs vrs vss {vdd}
Iref vrs iref 50u
xbhi hi hi_s vdd vss sg13g2_buf_1
.ends rx_supplies
