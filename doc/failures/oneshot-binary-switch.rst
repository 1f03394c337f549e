One-shot binary step uneven at the middle code
==============================================

With one minimum transmission gate for each binary bit, the block bench at tt (schematic) gave a 16.8 ns step from code 7 to code 8 against 21.9 ns on average. Each switch adds its own junction and channel capacitance, so the three small bits together carried three switch loads against one for the largest bit. Every unit capacitor now has a minimum switch of its own (m equal to the bit weight), and the steps from code 2 to code 14 are 20.0 ns within 0.3 ns.
