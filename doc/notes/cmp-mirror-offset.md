# Plain lvt diode mirror misses the comparator offset budget

A pfet_01v8_lvt diode pair high enough for the bus (W=200, L=1: CALA at 0.88 V at ss_cold in the
diode sweep) runs at gm/id 16, and the kit's 10.89 mV um vth mismatch gives 1.7 % of 64 uA, a
3 sigma offset of 3.3 uA against 1 uA. Meeting it by area alone takes about 2200 um2 a device,
whose 25 pF of gate on CALA would make each equalised compare settle for tens of ns. Both mirror
devices now have 4.2 kohm res_high_po degeneration (gm*R about 5), which divides the vth term
and costs about 0.27 V of the bus: the `cmp` bench gives CALA at 0.726 V at ss_cold and a trip-point
spread of 0.18 uA sigma over seeds 1 to 5 at tt.
