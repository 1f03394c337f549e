.subckt local a b
r1 a b 2k
.ends local
xlocal vdd 0 local
