# Comparisons in a let line are redirections

In the first `cmp` bench, `let d88 = o88 > half` wrote the vector o88 to a file named half and
left d88 equal to o88, so all 8 decisions counted as wrong while the waveforms were right.
ngspice reads `>` and `<` in a control line as output redirection. The bench now writes every
comparison with gt, lt, ge, le, ne and eq. Vectors made with let after an analysis also vanish
at the next analysis, because they land in that analysis's plot: the bench makes all of them
in the const plot first, where later assignments then go.
