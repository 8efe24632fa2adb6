# Landing loops settling early

With 24 more cycles between the search and the measured window of the switching bench (tt, 1.5 V
peak, schematic), the landings barely moved: -0.10 ns for MN and -0.14 ns for MP, with no late
cycle, against a budget of 0.1 ns either way. The loops had settled, but early. Each late detector
starts to conduct while sw is still well short of its rail. The low-side one was 95 times the
density of its replica, so at sw = 0 it already carried about 100 uA and it began to pump about
0.16 V above vss. The loop then balances its bleed on charge taken before sw arrives.

Fix: the late devices were narrowed until the landings settled near +0.05 ns. Each halving moved
the low-side landing about +0.1 ns and the high-side one about +0.12 to +0.24 ns (switching bench
at tt, 1.5 V peak, scratch copies):

| Late device width, MN / MP | Landing MN | Landing MP | Excursion at MP's turn-on |
|---|---|---|---|
| 20 um / 5 um (before) | -0.10 ns | -0.14 ns | 0.095 V |
| 5 um / 1.25 um | +0.10 ns | +0.15 ns | 0.144 V |
| 10 um / 2.5 um | +0.05 ns | +0.09 ns | 0.095 V |
| 10 um / 3 um | +0.05 ns | +0.05 ns | 0.100 V |

The new drivers later moved MP's settling point to -0.21 ns, because the high-side window closes
at an inverter on gp whose threshold is crossed later on the slower edge, so the high-side
device was narrowed again (see the README for the figures of the committed circuit).
