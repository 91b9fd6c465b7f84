* lg_sweep: TIA alone (tia_core with a lumped L_G), in -> tia_o, one corner, one range, one L_G.
* Run by tools/lg_sweep.sh, which writes corner.spice (kit models, .temp, .param vdd) into the run
* folder and sets the parameters below with -D style .param overrides (a small params.spice).
* Photodiode bench model at in: current source || 100 fF, 50 Ohm in series, 50 fF of pad at in.
* L_G here is the lg cell's lumped model with L as a parameter: L, the series R for Q = 8 at 2 GHz
* (R = 2*pi*2e9*L/8), and the estimated spiral capacitance, 1.1 fF per nH at each end (the lg cell
* holds the same model at the chosen L).
.include corner.spice
.include tia_core.spice
.param lgv=18n hiv=1
.include params.spice

.subckt lg_p a b vss
L1 a m {lgv}
RQ m b {2*3.14159265*2e9*lgv/8}
XCA a vss cparasitic c={lgv*1.1e-6}
XCB b vss cparasitic c={lgv*1.1e-6}
.ends

* supplies: vtia fed from vdd through 10 Ohm with a 20 pF decap (stand-in for the bias block's header)
Vdd vdd 0 {vdd}
Rv vdd vtia 10
Cv vtia 0 20p
Vhi hi 0 {hiv*vdd}
* photodiode model; light current flows into node in
Iin 0 pd dc 0 ac 1
Cpd pd 0 100f
Rs pd in 50
Cpad in 0 50f
Xlg in g 0 lg_p
Xc in g tia_o tia_o rep_o rep_o vtia vdd 0 hi tia_core
* STAND-INS: 60 fF for the post-amplifier's input at tia_o, 30 fF for the replica's RC filter at rep_o
Cl tia_o 0 60f
Cr rep_o 0 30f
.save tia_o
.control
op
if v(tia_o) < 0.3
  echo "lg_sweep: operating point failed"
  quit 1
end
ac dec 200 10e6 20e9
let zdb = db(v(tia_o))
wrdata zt.txt zdb
quit 0
.endc
.end
