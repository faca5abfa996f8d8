# The comparator on the array's own cell

The fixture of the `cmp` and `cmp_trip` benches (`benches/cmp_fixture.sp`) loads each bus with
the array's own source and cell: `nepdac_src` (four unit devices, W=2.33 L=0.7) under
`nepdac_cell` (the cascode and the switch triple), the temp cell's twin on CALA and a unary cell
parked on CALB. It held a stand-in sink before, one W=16 L=2 device of five times the unit
source's gate area. VBN and VBC come from bench replicas of the bias block's two branches on
ideal currents: 64 uA into a unit source under its cascode, and 42 uA into the VBC branch's
resistor and diode pair (the bias block gives that branch 37 to 48 uA).

signoff's netlist holds the drawn array as one flat extracted subcircuit, with no cell inside it
that a bench could place on its own. The whole extracted array would bring the bias, 15 unary
cells and the split master into a bench that `cmp_trip` runs on 30 samples at every corner, so
`cmp.sp` and `cmp_trip.sp` include the schematic files that LVS matches against the layout
(`spice/nepdac_src.sp`, `spice/nepdac_cell.sp`). The extraction adds wire capacitance to those
devices and nothing else. The includes sit in the two decks and not in the fixture, because the
cal bench's noise deck replaces `$ROOT` in the text of `cmp.sp` alone and a command gets no
`ROOT` in its environment. Where a netlist holds the schematic array too (`--schematic`), the
same subcircuits come twice and ngspice keeps the first, which is the same text; the noise
deck gave 0.047246 uA at ss_cold with the extracted netlist and with the schematic one.

## Results

`signoff sim signoff/nepdac.toml cmp --corner tt,ss_cold,ff_hot` and `cmp_trip` over its 30
samples at each corner (`-j 2`), 2026-12-21, against the stand-in sink on the same day:

| Corner | Noise, stand-in (uA rms) | Noise, real cell (uA rms) | Trip, 3 sigma about the mean (uA) | Wrong decisions | Decision time (ns) |
|---|---|---|---|---|---|
| tt | 0.0287 | 0.0428 | -0.412 to +0.564 | 0 | 2.04 |
| ss_cold | 0.0299 | 0.0472 | -0.428 to +0.540 | 0 | 1.98 |
| ff_hot | not run here | 0.0386 | -0.412 to +0.602 | 0 | 2.42 |

The rows `cmp_noise` (at most 0.05 uA), `cmp_offset` (1 uA) and `cmp_decisions` (none) are met at
every corner. The bus level at balance is 1.048 V at tt, 0.637 V at ss_cold and 1.440 V at
ff_hot.

The noise rose by half. A .noise run of the ss_cold deck with per-device contributions gives
the eight unit devices of the two cells 98.9 % of the output noise power, nearly all of it
flicker noise, since a cell's four units have a fifth of the stand-in's gate area at the same
current. The comparator's own resistors and mirror give about 1 %, and the replica's noise is
common to both buses and cancels. The margin at ss_cold is 6 %. The unit's area is set by the
array's matching and wake-up budgets, and the band's lower end (10 kHz, slower than a whole
calibration) sets how much flicker noise counts.

The two cells' mismatch moves the dc balance on each sample: their currents differed by up to
2.3 uA over the 30 samples, so both decks now search the balance over +-10 uA, where +-5 uA
held the stand-in. The trip point is taken as the current difference on the buses, so the
cells' own mismatch drops out of `trip_ua`.

## Cost

CPU seconds of one ngspice run at ss_cold, each deck of signoff's run folder run again in a
scratch copy with the run's own `.spiceinit`, while other runs kept the machine busy (the same
deck varied by up to 9 s from run to run): `cmp` 19.2 to 28.2 s before and 22.8 to 28.0 s
after, `cmp_trip` sample 1 8.0 to 9.4 s before and 9.0 to 10.7 s after. A `cmp_trip` sample
takes about 1 s more, about 1.5 minutes of CPU over the 90 runs of CI.
