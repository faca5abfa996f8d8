# Folded cascodes moved the unary cells against the master

The first drawn array folded each unary and temp cascode (W=8, L=0.5) into two fingers of
W=4. The `array` bench on the extracted array at tt gave `ratio_err_ua` = 0.160 uA, every unary
cell 0.16 uA below the reference (2026-12-20), where the schematic gives 0.04 uA at most. The
kit's nfet_01v8 is binned by width: W=4 falls in the 3 to 5 um bin and W=8 in the 7 to 100 um
bin, so the folded cascode is another model with another output conductance, while the split
devices were sized against the schematic's single W=8 cascode.

Every device is now drawn with the schematic's finger width: one finger unless the schematic
has `m`, whose copies become fingers of the same width. The same run then gave 0.008 uA. The
bias block's W=6 to 9.2 devices are single fingers for the same reason, which sets the height
of both bias rows.
