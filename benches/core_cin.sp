* core_cin: capacitance that the TIA core puts on in, high range, at its operating point
* in is driven through Vin from a node held at AC ground; L1 closes the DC loop in to g, so the core
* self-biases as in the receiver while g and tia_o sit at AC ground. The RF paths' conductance is real,
* so the imaginary part of the input admittance at 100 MHz gives the capacitance.
Vdd vdd 0 {vdd}
Rv  vdd vtia 20
Cv  vtia 0 1n
Vhi hi 0 {vdd}

xc in g g tia_o rep_o rg rg vtia vdd 0 hi tia_core

Vin in a dc 0 ac 1
Ca  a 0 1u
L1  a g 1
Cg  g 0 1u
Ct  tia_o 0 1u

.control
op
ac lin 1 100meg 100meg
let cin_ff = imag(-i(vin)) / (2 * pi * 100e6) * 1e15
print cin_ff
.endc
.end
