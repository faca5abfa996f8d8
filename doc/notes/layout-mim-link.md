# VBC shorted to the timer node through the capacitor plate

After the bias n group moved beside the grid, LVS found one net holding VBC and the timer node
dly: the metal-4 line from the resistor's VBC end down to its track crossed the capacitor,
whose top plate is metal 4 (dly). The capacitor now sits to the right of that line, and the
resistor's other end (VBN) goes down beside it.
