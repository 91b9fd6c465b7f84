.option method=gear reltol=1e-4 rshunt=1e12
.option reltol=1e-3
.control
tran 20p 202n 0 20p
.endc
