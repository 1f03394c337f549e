Search logic: hold race on a slow clock edge
============================================

The search bench on the kit's cell transistors at tt jumped from code 8 to 15 at one clock edge where the RTL steps to 7.
The clock reached the flops through 1 kohm with a 2 ns edge, so the set flop of bit 3 saw the edge later than the reset flops that feed its D input, and it took the new D.
The netlister now drives every clock pin from one sky130_fd_sc_hd__clkbuf_2 on the clk port, and the bench steps through its six checkpoints with no error (search bench, tt, schematic).
