Design notes
============

Each design failure met on the way is kept here with its cause and its fix. Figures name the
bench and corner that gave them, and all are schematic unless they say otherwise.

The converter does not switch
-----------------------------

In the first closed-loop run at tt (code 60, 150 mA, 3.3 V) ENH stayed at 0 V for the whole
0.8 us, so no switch turned on. The load pulled VOUT to -1.09 V through the low-side body diodes
and COMP sat at 1.165 V. The level_shift block bench gave the cause: ENH rose 1.08 us after
DRV_EN. The enable shifter turned RUN into a current of a few uA through 100 kohm and a PMOS
mirror into 600 kohm, so its output node charged far too slowly, and at the slow corner the
current hardly reached the inverter threshold.

The ramp generator oscillates
-----------------------------

In the same run the valley and the peak of RAMP1 swung with a period of about 160 ns (valley
0.24 to 0.58 V, peak 0.52 to 0.96 V). A loop inside ramp_gen, with its valley regulator and its
amplitude loop sharing the ramp nodes, had too little phase margin and formed a limit cycle near
6 MHz. The block also held 271 transistors, a third of the netlist.

The first converter run is too slow
-----------------------------------

The first converter deck cost about 2.1 CPU-minutes per 100 ns at tt, so its 0.8 us took 14
minutes, and its post script 3 more. The run started under ``uic`` with every node but five at
0 V, so the decouplers, the bias and the filters began far from their state, and reltol was
1e-4. The post script read its 45,000-row table by copying each column list on every row, which
grows with the square of the length.

The converter deck now starts from its operating point with the output, the sense node, the
winding currents (through the switch nodes), COMP and the type-III capacitors held by ``.ic``
values worked out from its parameters. It simulates 0.35 us and stores only the last 10 cycles,
with reltol = 1e-3. The table reader appends to each column, so the post script takes seconds.
