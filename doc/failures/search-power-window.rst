Search logic leakage read across an input edge
==============================================

The first search_power deck took the leakage of the search logic between 5.5 and 6.5 us, a window that holds the falling edge of its early input, and read 73 nW, the same order as the 76.6 nW that the transistor search bench prints over a window with a clock edge. Leakage is now read in each state after an edge, 0.5 us clear of it, and the switching energy of one clock cycle is the charge of its two edges less that leakage. The logic then reads 0.65 nW of leakage and 0.24 pJ a cycle at tt (search_power, run by the model bench, schematic), so the model's controller power agrees with the 0.214 uW of the converter bench.
