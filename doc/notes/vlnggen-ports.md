# The controller library failed to build for d_cosim

`ngspice vlnggen` stopped in its shim with "macro VL_DATA passed 5 arguments": the shim handles
ports of at most 32 bits (it shifts an int), and the first wrapper had one 164-bit output.
It also names the library after a `.v` source, so `.sv` sources gave a file called `.so`.

Fixed: the wrapper has one 22-bit input and six 32-bit outputs in declaration order (the
shim maps a vector's first node to its most significant bit), and the Makefile renames the
library. scripts/cosim_link.py writes the node lists in that order.
