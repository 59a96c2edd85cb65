# capture_ddr layout: long wires on the dynamic nodes ate the hold margin

Bench: benches/capture_ddr_alone.sp (signoff/capture_ddr.toml), extracted
netlist (parasitics "c"), its release lag thold stepped by hand from 100 ps
down to 25 ps (a local edit of the deck, not committed), tt and slow_cold.

**What failed.** The first placement of layout/core.py (strip order chosen for
the smallest width and track count only) passed the row, 22 of 22 bits at every
corner with thold = 100 ps, but the falling-edge stage had lost its hold margin:
at slow_cold QR's clock-to-Q was 1.11 ns at thold 100 ps, 5.0 ns at 50 ps, and
4 bits were wrong at 25 ps. The schematic held 22 of 22 bits down to 25 ps
with a clock-to-Q of 0.23 to 0.56 ns.

**Cause.** The dynamic nodes' tracks ran across the block: 50 um of track
span in all for xr, yr, qrb, xf, yf and qfb, with 7.4 fF of wiring on yr, 6.9
fF on qrb, 5.0 fF on xr (3.3 fF of it to CK for yr, 2.2 fF for xr). yr must
rise through the evaluate stack before xr rises when DR is released. The
extra load slowed yr, and CK's coupling pushed yr and xr down at the clock fall.
Putting CK on an edge track beside driven nets alone changed nothing, so
the coupling of the tracks was not the main part.

**Fix.** The strips were placed again with those six nets' spans weighted three
times in the choice, and the PMOS strip of MR1, MF4 and MFK split from the one
of MR8 and MR9. This gives 28 um of dynamic span, 46.5 fF of wiring in all
(49.6 before), 164 um2 (161 before). At slow_cold and thold 50 ps QR's
clock-to-Q is 0.81 ns. At 25 ps all 22 bits are right (2.8 ns).
