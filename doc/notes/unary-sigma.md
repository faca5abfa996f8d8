# Unary cells over their 1.6 % matching budget

With every source at L = 0.6 um and a unary source of W = 8 um, the spread of the 15 unary
cells of a sample averaged 1.67 % over the five mismatch samples (`cells` row
`unary_sigma`), against 1.6 %. Thirty seeds had given 1.53 %, so the cells sat on the limit.

Fixed by one longer length for every source device, L = 0.7 um, with every width raised by the
same 7/6 so that W/L, VDS,sat and the currents stay: 1.42 % over the same samples. The binary
strings were then scaled by 0.997 to centre the unary-to-reference error over the corners
(-0.9 to +0.9 uA).
