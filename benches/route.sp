* rf_route: insertion loss and isolation from the aggressor at 2.7 GHz

XDUT in out agg_in agg_out 0 rf_route

* Drive the route from a 50 ohm source of 1 V incident wave and end both lines in 50 ohm
VIN source_in 0 DC 0 AC 2
RIN source_in in 50
ROUT out 0 50
VAGG source_agg 0 DC 0 AC 0
RAGG source_agg agg_in 50
RAGG_OUT agg_out 0 50

* Drive the route, then the aggressor alone
.control
set num_threads=1
set filetype=ascii
ac lin 1 2.7e9 2.7e9
write route_through.raw
alter vin acmag = 0
alter vagg acmag = 2
ac lin 1 2.7e9 2.7e9
write route_xtalk.raw
.endc
.end
