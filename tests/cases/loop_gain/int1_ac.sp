int1 loop gain
.include $ROOT/top/int1.spice
vcsp xint.xota.xcsp.1 xint.xota.sharep dc 0
.end
