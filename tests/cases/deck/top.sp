deck with an include and a cell that the netlist supplies
vdd vdd 0 1
.include parts.inc
xcell a b cell
.subckt cell a b
r1 a b 1k
.ends cell
.end
