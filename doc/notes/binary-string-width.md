# Series strings carried less than their width ratio

Four-device series strings of w=2 (the 1 LSB unit, one unary area) carried 0.79 of a sixteenth of
a unary cell in the `cells` bench at tt, and the w=16 string 0.90 of its half, because narrow
devices and the stacked devices' body effect lower the current per width. The string widths were
measured and resized (2.55, 4.8, 9, 17.9 um for 1, 2, 4, 8 LSB, 2.55 um for the dummy,
17.1 um for the temp pair). ratio_err_ua is then 0.01 at tt, 0.86 at ss_cold and 0.59 at ff_hot.
