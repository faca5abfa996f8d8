# Latch supply current over its 60 uA budget

The block budget gives the 19 latches and the clock buffer 60 uA at 50 MS/s with every latch
toggling (row `latch_supply`, latch bench). The row stays missed: the switch-gate lines alone
need about that much, before any node of the latch itself.

## The load's own need

With every latch toggling, one of gp and gn rises from 0 to VDD in each latch every 20 ns, and
its charge comes from VDD. Each line carries the wire of the floorplan estimate, 34 fF
(doc/notes/switch-gate-wires.md), and the unary switch's gate, 2.5 to 2.9 fF at ss, tt and ff
(charge over swing, W = 3 um, channel at 0.45 VDD; a deck in the kit's models, 2026-12-20):

| Corner | VDD | 19 x (34 + Cgate) fF x VDD x 50 MHz |
|---|---|---|
| ss | 1.62 V | 56 uA |
| tt | 1.80 V | 63 uA |
| ff | 1.98 V | 69 uA |

With the wire at 39 fF for the drawn array of the cascoded bias mirror, the same sum gives 64,
71 and 79 uA.

The latch's own output junctions and the gates of the other output add about 5 fF a line
(another 9 uA at tt), and the clock line (25 fF of wire and 19 tails) about 8 uA. So 60 uA can't
be met at tt or ff by any full-swing latch on this load; only a reduced gate swing (gp and gn
low near 0.5 V, from a low-level supply of their own) or shorter gate lines would cut the load
part. The specification's supply row (0.6 mA for the macro at tt) has room for it.

## Attempts

| Attempt | Latch | tt | ss_cold | ff_hot | Kept? |
|---|---|---|---|---|---|
| First cut (CI run of e6c10c9) | 32 transistors, master-slave, 40 fF loads, 2 x 100 fF of clock wire | 167 uA | 146 uA | 192 uA | replaced |
| 1 | 22: sense-amplifier flip-flop into the static output latch | 119.5 uA | 105.1 uA | 133.7 uA | no: clock feedthrough (doc/notes/latch-sense-feedthrough.md) |
| 2 | 24: the sense stage discharges only when its output must change | 114.6 uA | 101.9 uA | 128.0 uA | no: takes data at the falling edge (doc/notes/latch-falling-edge-race.md) |
| 3 | 20: as 2 without the cross-coupled pairs, on a 1.1 to 1.9 ns clock pulse | 116.7 uA | 102.6 uA | 130.6 uA | yes |

Every attempt from 1 on has the real load (34 fF and a switch on each line). The figures are the
latch bench at each corner's own temperature (-40 C at ss_cold, 85 C at ff_hot; 2026-12-20).
Attempt 3 also runs the controller's clock gate: the latch clock passes an edge only when the
data moves, so a held code costs no latch current at all; the bench toggles every latch, so its
figure does not show that.

With the wire estimate at 36 fF for the drawn array's width (doc/notes/switch-gate-wires.md),
the latch bench gave 120 uA at tt, 106 uA at ss_cold and 134 uA at ff_hot (2026-12-20), and
the specification's supply row 0.336 mA at tt (`supply` bench, the same day, with the exact
mean of doc/notes/supply-average-aliasing.md). With 39 fF for the wider array of the cascoded
bias mirror, the latch bench gave 125 uA at tt, 110 uA at ss_cold and 140 uA at ff_hot
(2026-12-20).
