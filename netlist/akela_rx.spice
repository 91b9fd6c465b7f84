* Akela-RX top level, written by hand. Leaf cells come from build/netlist/ (xschem, and Yosys for seq).
* Ports: vdd vss iref in outp outn en clk rst_n hi fast_cycles[3:0] ready
*   in       photodiode node (the bench's photodiode model and pad sit outside)
*   iref     50 uA into the pin from the bench's own reference supply
*   hi       1 selects the high range
*   fc3..fc0 fast_cycles[3:0]: the fast-settle window, in gated bench-clock cycles
*   ready    the offset loop has left fast mode; data may start
*
* akela_rx is akela_rx_open with its four loop-break points joined by a wire. The break points are
* the TIA's gates (gi) apart from L_G's far end (g), where the damping branches also end, the
* replica's gates (rep_g) apart from its feedback resistor (rep_fb), the integrator's feedback end (cor_fb), the integrator's output
* (cor_ocl) apart from the correction pair's gate (cor_pa), and the post-amplifier's gain servo
* output (srv_o) apart from its trim gate (srv). Both TIA loops close on their outputs inside the
* drawn core, so the break sits at the gates. Only benches/stab.sp opens them, to measure
* each loop gain by double injection.

.subckt akela_rx vdd vss iref in outp outn en clk rst_n hi fc3 fc2 fc1 fc0 ready
xcore vdd vss iref in outp outn en clk rst_n hi fc3 fc2 fc1 fc0 ready
+ g g rep_g rep_g cor cor cor srv srv akela_rx_open
.ends akela_rx

.subckt akela_rx_open vdd vss iref in outp outn en clk rst_n hi fc3 fc2 fc1 fc0 ready
+ g gi rep_fb rep_g cor_ocl cor_fb cor_pa srv_o srv
* L_G between the input node and the inverter gates (lumped; off the drawn core)
xlg in g vss lg
* TIA core: main inverter, replica, range and damping switches
xtia in g gi tia_o rep_o rep_fb rep_g vtia vdd vss hi tia_core
* bias: iref mirror, vtia header and decap, power-down clamps
xbias vdd vss iref pwr_on vtia nb_pa nb_cor nb_ota vref pb_shift bias
* post-amplifier into the slicer load (the load itself belongs to the bench)
xpa vdd vss tia_o rep_o outp outn cor_pa vref fast nb_pa nb_cor pb_shift pwr_on srv_o srv postamp
* offset loop: Miller integrator sensing outp - outn, correcting through the post-amplifier
xocl vdd vss outp outn fast pwr_on nb_ota vref cor_ocl cor_fb ocl
* wake-up sequencer, synthesised to kit cells
xseq clk rst_n en fc3 fc2 fc1 fc0 pwr_on fast ready vdd vss seq

* estimated wire loads between blocks (20 to 100 um of route at about 0.1 fF/um)
xw_tia_o  tia_o  vss cparasitic c=8f    $ TIA output to post-amplifier input, ~80 um
xw_rep_o  rep_o  vss cparasitic c=5f    $ replica output to the reference RC, ~50 um
xw_vtia   vtia   vss cparasitic c=10f   $ header to both inverters
xw_nb_pa  nb_pa  vss cparasitic c=5f    $ bias lines, ~50 um each
xw_nb_cor nb_cor vss cparasitic c=5f
xw_nb_ota nb_ota vss cparasitic c=5f
xw_pb_shift pb_shift vss cparasitic c=5f
xw_vref   vref   vss cparasitic c=5f
xw_outp   outp   vss cparasitic c=5f    $ post-amplifier to slicer and integrator, ~50 um
xw_outn   outn   vss cparasitic c=5f
xw_cor    cor_pa vss cparasitic c=3f    $ integrator output to correction pair, ~30 um
xw_pwr_on pwr_on vss cparasitic c=10f   $ logic to the analog blocks, ~100 um
xw_fast   fast   vss cparasitic c=10f
.ends akela_rx_open
