* signoff: cells of this run
* tia_core, extracted by Magic
.subckt tia_core in g
.ends tia_core
