# latch_nor layout: decision nodes too long and loaded unequally

Check: the macro's decision bench with latch_nor extracted (signoff/aurbit.toml
with the layout at slow_cold), benches/latch_nor_alone.sp (signoff/latch_nor.toml),
and the extracted netlist's capacitances.

**What failed.** The first drawing (26.6 x 10.5 um) passed DRC, LVS and its
row, but in the macro the NOR decision time at slow_cold was 4.05 to 4.24 ns
against the locked 4 ns (schematic 3.40 ns worst). X and Y carried 4.43 and
4.54 fF of wiring: 1.0 fF X to Y, 1.0 fF to VSS, 1.0 fF to dn (en), 0.8 fF to
CK. Alone at tt, tdec_ns was 1.89 ns against 1.36 ns on the schematic. The
flip pair also moved from code -1 to about -4 or -5: a systematic offset of
about 60 nA.

**Cause.** Length: the devices sat in two long rows with a channel of four
Metal2 tracks between them. X reached its own PMOS drain, the other side's two
gates (one in each row), the reset's drain and the inverter's gates 5 um out,
all by stubs and a track that ran beside dn's and CK's. Inequality: Y crossed
X at the axis on Metal3, so Y alone had the Via2s and Metal3. During the race
from reset, each node charges at tail current into its total capacitance, so
a difference dC in that total acts like a current imbalance of I_tail dC/C.
With I_tail 3.6 uA and a node of about 5 fF, 0.1 fF is about 70 nA.

**Fix.** Redrawn like a six-transistor memory cell (14.0 x 11.7 um):
- Each cross pair's two gates are one vertical poly line from the NMOS to the
  PMOS row.
- X is a straight Metal1 strap from its NMOS to its PMOS drain.
- The gap between the rows is 0.86 um and holds nothing but the nodes' arms,
  which run out to the inverter and in to the other side's gate line. The
  inner arms twist at the axis, so each sees the other's surroundings. Y
  crosses X there on a short Metal2 hop, and X's axis jog is lengthened until
  X and Y load alike.
- CK's long runs are on Metal3 along the outer edges. Magic couples a Metal2
  piece to Metal2 a few um away across open space: with CK on Metal2 over the
  rail, the hop alone put 0.03 fF more CK on Y.

Wiring now: X 1.915 fF, Y 1.914 fF. X to Y is 0.62 fF and X to CK 0.087 fF
(Y 0.087 fF). Every other coupling of X is within 0.003 fF of its mirror on Y.
Alone, tdec_ns is 1.32 / 1.77 / 1.43 ns at tt / slow_cold / fast_hot, against
1.36 / 1.80 / 1.51 ns on the schematic.

**Still open.** X to Y, 0.62 fF: the two inner arms run 1.6 um side by side
at 0.42 um pitch, and each strap runs beside the other side's gate line. A
wider arm pitch would cut this at the cost of a taller gap. The dummy chain's
output eo carries only its own strap, while D also drives capture_ddr and its
wire outside the cell.
