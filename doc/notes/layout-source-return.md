# Source return of the unit grid

The first two drafts of the grid returned every unit's source current (72 units of 16 uA)
through one 0.4 um metal-1 rail a row, fed from one end; the second joined the rails by a
0.29 um metal-2 collector beside the grid. For that draft a resistor-ladder estimate from the
kit's sheet resistances (125 mohm per square for metals 1 and 2, 47 for metals 3 and 4) gave
the unary sources' mean source voltages a spread of 0.78 mV, and the master 0.38 mV above the
unary mean. A rail fed from one end rises along it with a curvature, which two mirrored units
do not cancel: a pair near the centre, such as the master's, averages higher than a pair near
the ends. A unit runs at gm/ID = 9.2 /V (dc sweep of one unit at tt, 27 C, 0.3 V of drain,
16 uA, 2026-12-20), so this is 0.22 uA of systematic error between the unary cells and the
reference and 0.46 uA of spread, which no bench shows, because the array is extracted with
capacitance only.

Each rail now carries a 0.9 um metal-3 strap, joined to it at every column, fed at both ends by
1 um metal-4 collectors that run down to the vss bus. The same estimate gives a spread of
0.07 mV and the master 0.04 mV above the unary mean (0.04 and 0.02 uA).
