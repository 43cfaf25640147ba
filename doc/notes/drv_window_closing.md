# Switch windows closed late

The first window driver (NAND, four-stage delay chain at L 0.18 um, NOR, then a two-inverter buffer) closed its window 220 ps (ff_hot) to 300 ps (tt) after the clock edge and opened it 0.36 to 0.48 ns after, because the closing edge ran through four loaded gates and the clock net edges were slow.
Fix: the clock now enters a NAND3 with the phase bit and the delayed AND, which drives the switch inverter directly, so a window closes two gates behind CK (120 ps at ff_hot, 160 ps at tt, 250 ps at ss_cold). The chain is three 0.5/1 um stages, and the clock buffer's last stage is 8/16 um for the larger NAND3 load.
