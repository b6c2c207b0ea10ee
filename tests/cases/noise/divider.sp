written by ngspice from tests/cases/noise/divider.sp
* 1 kohm divider, 4kT 500 ohm at the output
vin in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 1k

.control
set sqrnoise
noise v(out) vin dec 10 0.1 100k 1
setplot noise1
set filetype=ascii
write ngspice_divider.raw
.endc
.end
