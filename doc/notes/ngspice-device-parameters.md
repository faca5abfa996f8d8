# Device parameters are read from the circuit, not from a plot

The first `headroom` bench ran its three operating points, then read VDS and VDSAT of each device
with `@m...[vds]` after selecting each plot in turn. All three states gave the same margins:
an `@device[parameter]` is read from the circuit's present solution, that of the last analysis,
whatever plot is current. The bench now reads the margins right after each operating point.
