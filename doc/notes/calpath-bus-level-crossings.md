# calpath and headroom miss at two crossings on the bench's bus level

`calpath` and `headroom` hold CALB (and CALA) at 0.65 V at 1.62 V, whatever the process and
temperature. At two crossings run once outside CI (2026-12-20) they miss:

| Crossing | Row | Figure | At the comparator's own level |
|---|---|---|---|
| ff, 1.62 V, 85 C, resistors low | `calpath` | 0.109 uA (limit 0.1) | 0.0016 uA with CALB at 1.188 V |
| ss, 1.62 V, 85 C, resistors high | `headroom` | -0.012 V (limit 0.05), split devices on CALB | 0.052 V with the buses at 0.944 V |

The comparator's balance levels are the `cmp` bench's `bus_v` at the same crossings. The first
cut's one-device sources gave 0.0996 uA at the first crossing, where the four W = 2.33 unit
devices have about 10 % less output resistance. At the second, the split devices' saturation
voltage rises from 0.166 V at -40 C to 0.246 V at 85 C. Raising ICAS would give the sources more
output resistance but takes the same voltage from the split devices on CALB at ss_cold, where
their margin is 76 mV, so the bias is unchanged. Both rows are met at tt, ss_cold and ff_hot.
