* lg_sweep: the TIA core alone with L_G and the photodiode model, in -> tia_o, both ranges
* Two copies: xch (hi = 1) and xcl (hi = 0), each with its own supply filter. L_G is the lg cell,
* scaled by lg_scale, which the run sets (--at lg_scale=...).

* supplies: vtia fed from vdd through 10 Ohm with 20 pF, a stand-in for the bias block's header
Vdd vdd 0 {vdd}
Rvh vdd vtia_h 10
Cvh vtia_h 0 20p
Rvl vdd vtia_l 10
Cvl vtia_l 0 20p
Vhi1 hi1 0 {vdd}
Vhi0 hi0 0 0

* photodiode and pad, one a range; light current flows into node in
Iinh 0 pd_h dc 0 ac 1
Cpdh pd_h 0 100f
Rpdh pd_h in_h 50
Cpah in_h 0 50f
Iinl 0 pd_l dc 0 ac 1
Cpdl pd_l 0 100f
Rpdl pd_l in_l 50
Cpal in_l 0 50f

xlgh in_h g_h 0 lg
xch in_h g_h g_h tia_o_h rep_o_h rg_h rg_h vtia_h vdd 0 hi1 tia_core
xlgl in_l g_l 0 lg
xcl in_l g_l g_l tia_o_l rep_o_l rg_l rg_l vtia_l vdd 0 hi0 tia_core

* the run's lg_scale as a voltage, to show which L_G the lg cells received
Vlgs lgs 0 {lg_scale}

* post-amplifier input and the reference filter
Cpah2 tia_o_h 0 60f
Crefh rep_o_h 0 30f
Cpal2 tia_o_l 0 60f
Crefl rep_o_l 0 30f

.control
set wr_singlescale
set wr_vecnames
op
let tia_h = v(tia_o_h)
let tia_l = v(tia_o_l)
let lg_scale = v(lgs)
let lg_nh_h = @l.xlgh.l1[inductance] * 1e9
let lg_nh_l = @l.xlgl.l1[inductance] * 1e9
wrdata op_lg.txt tia_h tia_l lg_scale lg_nh_h lg_nh_l
ac dec 200 10e6 20e9
let zh = db(v(tia_o_h))
let zl = db(v(tia_o_l))
wrdata zt_lg.txt zh zl
.endc
.end
