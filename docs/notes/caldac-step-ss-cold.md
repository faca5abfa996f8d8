# CALDAC step under 0.9 uA at ss_cold

The `calpath` bench gives steps of 0.96 to 0.98 uA at tt and 1.02 to 1.05 uA at ff_hot, but
0.84 (sourcing) to 0.90 uA (sinking) at ss_cold, under the 0.9 uA bound. The units work at ICAS
(about 0.3 V) while the VBNC and VBPC diodes sit at 0.77 V and 0.98 V of drain voltage, so the
drain-voltage error moves with the corner. Lowering the diode drains through 56 k resistors made
ss_cold worse (0.73 uA) and was taken out. Not fixed: a replica of the ICAS level in the bias
(cascoded unit diodes) is the next step.
