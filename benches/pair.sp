* hbt_pair: collector-current match and transit frequency
.include $ROOT/build/sizes.spice
.param fingers = {4 * hbt_pair_nx}
.param ibias = {fingers * 1m}

XDUT ca cb ba bb e 0 hbt_pair

* Hold both bases at one voltage through ammeters, with the AC drive on half A
VBASE b 0 DC 1.2
VBA ba b DC 0 AC 1
VBB bb b DC 0

* Force 1 mA per finger out of the common emitter, an AC ground
IEMIT e 0 DC {ibias}
CEMIT e 0 1

* Hold both collectors 1.0 V above the emitter
ECOLL nfollow 0 e 0 1
VCE ncoll nfollow DC 1.0
VCA ncoll ca DC 0
VCB ncoll cb DC 0

.control
set num_threads=1
set filetype=ascii
op
write pair_op.raw
ac dec 20 1e9 1e12
write pair_ac.raw
.endc
.end
