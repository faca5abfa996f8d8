# Disabled comparator drew 155 nA at ff_hot

With en low the first cut drew 0.155 uA from its supply at ff_hot in the `cmp` bench, though no
path was on. The operating point showed 97 nA in the off pfet of the SR latch's NOR gate and
57 nA in the output inverter: off pfet_01v8 at L=0.15 leak about 50 nA/um at ff, 85 C. The SR
latch and the output buffer now use L=0.35, and the disabled current is 1.7 nA at ff_hot.
