# Setting the temperature inside a control block

The `cells` bench runs its cells at the corner's own temperature and then at -40 and 85 C with
`option temp=` between transient runs, for `ratio_drift_ua`. The first version chose the runs
with `foreach temp_run own -40 85` and `if $temp_run ne own`. ngspice evaluates an `if` as a
numeric expression, so the option was never set, all three runs were at 27 C and the drift read
0 at every corner. The runs are now numbered (`foreach run 0 1 2`, `if $run = 1`), and the log
shows each "Doing analysis at TEMP" line.

A `reset` (after `alterparam`) restores the deck's `.temp`: in a width sweep the option set
before `reset` was lost and every temperature gave the same figures. Set the temperature after
the reset. A temperature set with the option gives the same currents as a run whose deck has that
`.temp` (a unit source at -40 and 85 C, tt, to ten digits).
