deck with a cell that never ends
.subckt cell a b
r1 a b 1k
.end
