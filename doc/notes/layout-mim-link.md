# VBC shorted to the timer node through the capacitor plate

After the bias n group moved beside the grid, LVS found one net holding VBC and the timer node
dly: the metal-4 line from the resistor's VBC end down to its track crossed the capacitor,
whose top plate is metal 4 (dly). The capacitor now sits to the right of that line, and the
resistor's other end (VBN) goes down beside it.

The capacitor and the timer node went with the wake boost in commit 00d2c20 (2026-12-20), so
the drawn array now holds no capacitor and no metal-4 plate; its layer table no longer lists
the capacitor layer. LVS of the array (signoff run signoff/nepdac_array.toml, 2026-12-21)
matches 197 devices and 86 ports.
