* rf_route: short-circuit admittance of the four ports at 2.7 GHz, terminations included

XDUT in out agg_in agg_out 0 rf_route

* Hold every port at AC ground through its ammeter, and drive one at a time
VIN in 0 DC 0 AC 1
VOUT out 0 DC 0 AC 0
VAGG_IN agg_in 0 DC 0 AC 0
VAGG_OUT agg_out 0 DC 0 AC 0

.control
set num_threads=1
set filetype=ascii
ac lin 1 2.7e9 2.7e9
write route_in.raw
alter vin acmag = 0
alter vout acmag = 1
ac lin 1 2.7e9 2.7e9
write route_out.raw
alter vout acmag = 0
alter vagg_in acmag = 1
ac lin 1 2.7e9 2.7e9
write route_agg_in.raw
alter vagg_in acmag = 0
alter vagg_out acmag = 1
ac lin 1 2.7e9 2.7e9
write route_agg_out.raw
.endc
.end
