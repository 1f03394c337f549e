Testbench comparison written to a file
======================================

The sampler testbench first printed the raw early voltage in place of a 0 or 1 bit. In an ngspice control block, `>` inside a let line redirects the output to a file, so `let x = a > b` never compared anything. The testbench now uses `gt` (block bench sampler at tt, schematic).
