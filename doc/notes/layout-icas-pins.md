# ICAS pins cut off from their cells

The same first LVS run found "port icas0 lacks 2 nfet_01v8 source/drain", and so on for every
unary cell. Each ICAS pin is a metal-2 line from the cell's local metal-3 track down to the
array's bottom edge. The line had been drawn with the routine for gate pins, which puts no via
at either end, so each pin was left apart from its cell. The line now ends in a via2 on its
track.
