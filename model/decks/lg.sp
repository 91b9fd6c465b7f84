* model lg: the lumped L_G alone, two S-parameter ports at the measuring frequency of the core deck
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

xlg a b 0 lg
V1 a 0 dc 0 ac 1 portnum 1 z0 50
V2 b 0 dc 0 ac 1 portnum 2 z0 50

.control
set filetype=ascii
sp lin 1 1e9 1e9
write lg.raw
.endc
.end
