* flat extraction
.subckt ota inp inn outp outn vcm ph1 ph1b ph2 ph2b ibias en vdd vss
X0 foldn inp src src sg13_lv_pmos w=48u l=0.3u ng=4
X7 sharen charn cap_cmim w=11.5u l=11.5u
X3 cmc outp cap_cmim
+ w=11.5u l=11.5u
X4 CMC OUTN cap_cmim w=11.5u l=11.5u
X5 sharep charp cap_cmim w=11.5u l=11.5u
C0 cmc vss 1.2f
.ends
