# Turn-off offset spread (open)

The comparator_offset bench ramps the input of each turn-off detector slowly through zero with the
offset asserted and prints the trip. Over 30 mismatch samples at tt with the output at 3.4 V
(`signoff sim signoff/easvdr.toml comparator_offset --corner tt --samples 30 --at vdd=2.0`,
schematic) the trip was -42.9 mV nominal with a sigma of 6.9 mV on the low side, and +42.2 mV with
a sigma of 9.0 mV on the high side. The budget is 2 mV one sigma. At the 15 mV/ns ramp of the
current's zero crossing 9 mV is 0.6 ns of turn-off timing.

The detectors were sized for current and speed, with W = 1, L = 1 um source units and a sense pair
of 4 and 2 um2 on the low side. In scratch copies:

- Four times the area of each sense device and its reference, at the same W/L, gave 5.3 mV (low
  side) and 5.0 mV (high side).
- Four times the area of the low side's sources and of the high side's sinks and mirror as well
  gave 3.5 mV and 4.8 mV. The high side is then held by the replica that copies the reference
  current into the sink mirror, whose pair is again only 8 um2 each.
- Four times that again on both sense pairs and the high side's replica, and on every source,
  sink and mirror unit (low side: sense 16/4, reference 8/4, units W = 4, L = 4 um; high side:
  sense 64/2, reference and replica 16/2, units W = 20, L = 4 um) gave 2.0 mV and 2.4 mV. With
  these sizes the switching bench at tt and 1.5 V peak no longer settled (EMF search 24% off the
  output current after 5 runs). The cause was not traced; the larger devices add capacitance on x
  and move the nominal trip, and either could do it.

Every change moved the nominal trip as well (the low side by -3 to -7 mV, the high side by up to
-20 mV), so a resized detector needs its offset units set again on the switching bench. The rows
offset_spread_n and offset_spread_p stay open in `signoff/pending`.
