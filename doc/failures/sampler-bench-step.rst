Testbench step taken during the reset
=====================================

The sampler testbench first started the sw step 2 ns before qp fell, so part of the step was absorbed by the reset and the comparator saw about half of the intended input. The step now starts 1 ns after the fall of qp, as it does when the pMOS gate turns off in the converter (block bench sampler at tt, schematic).
