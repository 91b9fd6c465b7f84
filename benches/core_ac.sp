* core_ac: the TIA core alone, high range, its response at 1.5 GHz against 50 MHz
Vdd vdd 0 {vdd}
Rv  vdd vtia 10
Cv  vtia 0 20p
Vhi hi 0 {vdd}

* photodiode and pad
Iin  0 pd dc 0 ac 1
Cpd  pd 0 100f
Rpd  pd in 50
Cpad in 0 50f

* L_G as in the lg cell
.subckt lg_model a b vss
L1 a m 20n
RQ m b 31.42
XCA a vss cparasitic C=22f
XCB b vss cparasitic C=22f
.ends
xlg in g 0 lg_model

xc in g g tia_o rep_o rg rg vtia vdd 0 hi tia_core

* post-amplifier input and the reference filter
Cpa  tia_o 0 60f
Cref rep_o 0 30f

.control
op
if v(tia_o) < 0.3
  echo "core_ac: operating point failed"
  quit 1
end
ac dec 100 10e6 20e9
let mid = 1e30
let high = 1e30
meas ac mid find vdb(tia_o) at=50e6
meas ac high find vdb(tia_o) at=1.5e9
if mid > 1e29 | high > 1e29
  echo "core_ac: a measure failed"
  quit 1
end
let resp_1g5_db = high - mid
echo "resp_1g5_db = $&resp_1g5_db"
.endc
.end
