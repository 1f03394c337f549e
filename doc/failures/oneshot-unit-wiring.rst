One-shot unit nets loaded unevenly in the first drawing
=======================================================

The first drawing placed the fifteen binary units in a row of their own below the switch row, with each unit net joined to its switches on a met3 trunk across the switch row's channel. Extracted, the unit nets carried 11.9, 13.1, 15.2 and 27.7 fF of wiring for bits 0 to 3 (`signoff extract signoff/oneshot.toml oneshot`), against about 15.7 fF of gate in one unit. The trunk and the channel crossing cost the same on every bit, so the three small bits together carried about 12 fF more than bit 3 and the step from code 7 to code 8 would have nearly vanished.

Each unit was then placed in the switch row between its own nMOS switch and hold, with every bit's slices and pMOS switches together. That drawing still ran the ramp beside rb3 and block for most of its length (9.7 and 10.1 fF), and a deselected unit net beside the ramp adds load that leaves when its bit is selected. The ramp was moved to the track nearest the devices with vss beside it. The unit nets then carried 4.6, 8.9, 20.7 and 31.1 fF, which grow with the weight but not in proportion (bit 2 carried two thirds of bit 3), and 40 of the ramp's 57 fF of wiring was to vss.

The bank is now drawn in mirrored pairs of unit slices around a shared n-well for their pMOS switches, with the ramp alone on its track and the unit nets two tracks away. A selected unit of bits 0 to 3 then adds 1.96, 2.05, 2.28 and 2.13 fF of wiring, and the ramp carries 40.8 fF. The residual comes from each bit's net being one track across its units, about (k - 1) unit pitches plus one slice long, so a lone unit carries a shorter share than a unit of bit 3. At tt the step that switches bit 2 in against bits 1 and 0 is 22.6 ns against 20.0 ns for the others.

The second resizing of the drawn one-shot gave every binary unit a net of its own, with its own switch pair and hold, on a short track over its own pins, with every unit track on one channel track and vss on the next. Every unit net then carried 3.30 to 3.34 fF, and the steps from code 2 to code 14 were 19.30 to 20.31 ns at tt (oneshot_table bench, extracted). That drawing is not in the tree (Timing core layout, Resizing on the drawn cell).
