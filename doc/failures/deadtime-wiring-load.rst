Dead-time taps slowed by the wiring of the drawn cell
=====================================================

The first drawing of the dead-time delay placed every nMOS in one group and every pMOS in another, and the extracted cell gave 14.1 ns at select 0 and no trigger within 50 ns at select 7 (block bench deadtime_taps at tt, extracted), against 2.1 and 16.0 ns on the schematic. The slow nodes and the multiplexer inputs ran the length of the cell on minimum-pitch tracks, which added 10 to 40 fF to nodes that the schematic loads with a few femtofarads of gates. Placing the stages in pairs on either side of a well edge, each pair beside its first multiplexer level, and giving the slow nodes the tracks nearest the devices brought the taps to 6.3 to 27.7 ns at tt, still about twice the schematic, so the delay line and the decoder table must be set again on the extracted cell.
