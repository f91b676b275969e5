vcmp xint.xota.xccp.1 xint.xota.cmc dc 0 ac 0
alter r.xint.xota.xcsn.r1 resistance = 1e15
lcmc shiftc xint.xota.cmc 1e6
