Second review of the plan: cases that held
==========================================

Cases from the second review of the plan (read, not simulated, by its authors)
that held for the plan, each with what this project did about it. Where a case
was tried here, the run is named. Status words: fixed, not built yet, still open.

1. Bias figure from a trim table without mismatch (locked row ``bias``)
   The model is to compute residual bias from a 256-code trim transfer, but a
   nominal transfer hides the gaps that finger mismatch opens at the major
   carries, where many units switch at once; codes near 32 are common among
   seeds. **Not built yet** (the model comes with a later issue). Rule for it,
   written into its pending row: for each seed and corner the model builds the
   transfer with that seed's finger mismatch, uses it both for the trim search
   and for the residual bias, and its seed set includes seeds that balance at
   the carries. The circuit already draws finger mismatch per group (each
   binary group is one device with ``m = 2^i``, whose sum has the right
   spread), so the flip bench's transient search sees it.

2. NAND fingers that conduct in reset and cut off while deciding
   A head device on the node, gated by the opposite node, conducts while both
   nodes sit high in reset and cuts off within about 0.1 ns of firing, so most
   of the trim is lost. **Fixed** in ``cells/latch_nand.spice`` (and the NOR
   complement): no head device; the unit sinks hang on node t, in parallel with
   the tail, below the CK device, so nothing in the fingers conducts in reset.
   A related failure was found here and fixed: units whose drains were switched
   trimmed by charge, not current (notes/latch-trim-dynamic.md); the units now
   keep their drains on t and only their gates are switched.
   Kept as the rows ``reset_current`` (macro supply current in the reset
   phase at full-scale trims) and ``reset_rails`` (latch nodes' distance from
   their reset rail) of the project's sign-off configuration (power bench).

3. Monotonicity judged from a DC table that cannot see dynamic carries
   A DC shape scaled by a few transient anchors cannot see a carry at which
   the capacitance of the switched group outweighs its current. **Fixed in the
   bench, still open for the layout**: the trim_step bench measures transient
   balance at both codes of the large carries (15/16, 31/32, 63/64 and the
   negative side) and folds those steps into the DNL minimum; it runs on the
   schematic until the latches are drawn and extracted.

4. Start-up ratio that passes when the reference never starts
   A reference left in its zero-current state reads the same leakage at 2 us
   and at the end of the same run: ratio 1.0. **Fixed** in the startup bench:
   the settled current comes from a separate operating point in the working
   state and must lie in the designed range (0.15 to 0.60 uA at the unit
   load) before the ratio is printed; with the reference cut from VBN (a copy,
   by hand) the bench printed its error line and no ratio. Kept as the row
   ``bias_settled_range``.

5. Mixed-signal run that counts only constant bits
   Two windows of constant bits cannot tell swapped latch outputs or a shifted
   window from the right ones. **Not built yet** (the test-mode logic and the
   mixed-signal run come with a later issue). Rule for it, in its pending row:
   step each trim word across balance inside the 32-bit window, at a different
   bit for each latch, check the two unequal counts against the macro's bits,
   and repeat with the order reversed.
