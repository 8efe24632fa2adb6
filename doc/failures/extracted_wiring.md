# Switching late on the extracted core (open)

The first drawn core matches its schematic, but extracted it switches late. On the switching bench
at tt and 1.5 V peak the extracted core turned MN off 3.50 ns after the zero crossing and landed MN
2.00 ns and MP 1.34 ns late, and vdrv drew 252 uA, against 0.44, 0.02, 0.04 ns and 182 uA on the
schematic (`signoff sim`, before the last changes to the detectors). Both landing loops sat at
their early end. The steady bench on that netlist at tt ended its EMF search 21.7% off.

Scratch fixed-EMF runs (30 cycles, tt) split the cause:

| Netlist | Landing MN | Turn-off MN | Turn-off MP |
|---|---|---|---|
| schematic | +0.05 ns | +0.57 ns | +0.88 ns |
| extracted, wiring capacitance removed | +0.32 ns | +0.44 ns | +1.61 ns |
| extracted | about +2.1 ns | +3.7 ns | +4.45 ns |

Removing the wiring on the detectors alone, or on the drivers alone, recovered part of it each.
The wiring on the detectors' microamp nodes is 13 to 57 fF (xoff_p.x 57 fF, xon_n.early 41 fF,
xoff_n.x 37 fF) against the 2 to 3 fF of the estimates, with 80 fF on request_n, 171 fF on gn and
238 fF on gp. Each of those nodes runs a metal3 track along its block's row, so three cuts of the
placement trimmed them by only 10 to 20%.

Not tried yet: a compact draw of each detector's high-impedance nodes, and the detectors set up
again with the extracted wiring. Until then `signoff/easvdr.toml` simulates the schematic.
