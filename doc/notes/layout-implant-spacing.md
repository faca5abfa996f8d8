# Implant gaps between neighbouring devices

The first drawn array was clean in Magic's full rules but the kit's KLayout deck reported 79
nsdm.1 and 13 psdm.1 violations: devices 0.6 um apart in diffusion leave their n+ (or p+)
implants 0.35 um apart, under the 0.38 um rule. Magic checks its own device layers, which it
derives from the implants, and not the spacing of the implant shapes as drawn.

The layout script now joins implant shapes of one kind that lie less than 0.4 um apart, which
cleared both decks.
