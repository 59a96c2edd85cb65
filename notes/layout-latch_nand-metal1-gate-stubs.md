# latch_nand layout: Metal1 gate stubs beside the outputs tripled the firing time

Bench: benches/latch_nand_alone.sp (signoff/latch_nand.toml), `signoff sim
... --corner tt`, extracted netlist (parasitics "c") against `--schematic`;
hand runs of the same deck for the node waveforms.

**What failed.** The first cut (commit ced8096) drew every gate with a pad and a
Metal1 stub to its Metal2 track, as capture_ddr does, and passed the row (12 of
12), but D rose 4.21 ns after CK where the schematic takes 1.42 ns. X carried
10.1 fF of wiring: 3.9 fF to Y and 2.3 fF to CK. At the edge X and Y were kicked
to 1.37 V and were still at 1.08 V 0.25 ns later (schematic 0.77 V).

**Cause.** A device's drain and its gate are two columns (0.4 um) apart, and the
NMOS and PMOS cross pairs sat on the same columns, so the X drain column ran the
whole channel height between the Y gate column (XMNX, XMPX) and the CK gate
column (XMSXA, XMPRX), Metal1 beside Metal1 at 0.19 um over about 6 um, on both
sides. In the same cut tx and nx were uncontacted series nodes: tx had 0.38 um2 of
drain junction instead of the schematic's 2.38 um2, and with less charge sharing
into tx at the edge X fell more slowly to the saddle (by hand on the schematic,
1 fF more on tx and ty moves D 46 ps earlier).

**Fix.** A gate with a partner of the same net right above it in the other row
is one poly line across the channel (cross pairs, reset and steering gates, the
inverters), so the outputs' Metal1 columns have poly beside them; tx and nx are
contacted like the schematic's junctions. X's wiring fell to 3.9 fF, 0.8 fF of
it to Y and 0.3 fF to CK; D at 2.08 ns.
