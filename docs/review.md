# Design review table

The project's own table of the findings of the plan's review (Design review of
the Aurbit plan, findings R1 to R15) that the circuit touches: the
test or run that shows each closed, and its result. Figures are schematic runs
of `signoff sim signoff/aurbit.toml BENCH --corner C` or of CI's `signoff run`
unless a row says otherwise. "Open" rows stay in signoff/pending.

| finding | test or run | result | state |
|---|---|---|---|
| R1 NAND fingers conduct during reset | power bench at tt, full scale both ways: current through the outputs' reset devices in each quiet reset window (row reset_current, as R22 changed it); X, Y against their reset rail (reset_rails) | 3.1 nA; X, Y 7.5 uV from their rail (CI's fresh-clone run of 52a6e81, schematic) | closed on the schematic: latch_nand's trim current goes to VVDD through the steering pair in reset; latch_nor's pull-downs carry nothing at 0 V |
| R2 The DDR mux selects the stage that is changing | capture_block bench (clkbuf, capture_ddr, iso; DR and DF from sources toggling a known pattern) at tt, slow_cold, fast_hot. Rows capture_bits, bit_runts; macro bench checks BIT on both phases | 22 of 22 bits and 0 runts at every corner; macro bench bit_stream_errors 0 at every corner | closed for the capture flop; the test with the real latches and trims toggled each period is not run (macro runs hold the trims) |
| R5 Power at code 0 leaves the latch on the saddle | power bench at tt: reltol 1e-4 against 1e-6 at the flip pair (row power_reltol); rest time of each latch (rows rest_nand, rest_nor, 1.5 ns) | 0.108 % apart; rest times 4.91 ns (NAND) and 4.36 ns (NOR) (CI) | open: the -1/0 pair's transient weight (tdc rows) leaves codes -1 and 0 a few nA from balance; rest_nand and rest_nor in signoff/pending |
| R7 Entering and leaving standby | startup bench: EN held low for 10 us, then raised, whole macro with trims at +127; the bias reference's probe; row bias_startup at every corner | bias_ratio 1.0044 / 1.0155 / 1.0013; first correct bit at cycle 1 / 2 / 1 (20 / 120 / 20 ns after EN) (CI) | closed for start-up from standby; the trim bank needed a start-up device for it (notes/trim-bank-startup.md); counting only after start waits for the test-mode logic |
| R8 Step cannot track corners with replica fingers | trim_step bench at tt, slow_cold, fast_hot (rows step_nand, step_nor) | NAND 0.270 / 0.270 / 0.286, NOR 0.276 / 0.268 / 0.323 (CI) | closed on the schematic with the trim bank (R17, R25) |
| R9 Fingers weak enough are too heavy | trim_step bench: DNL minimum with transient steps at both codes of every major carry (rows monotonic_nand, monotonic_nor) | NAND -0.26 / -0.62 / -0.18, NOR -0.07 / -0.12 / -0.08 (CI) | closed on the schematic; on the drawn core not measured at slow_cold yet (trim_step's settle transient stopped there in the extracted run, since fixed; pending, key extracted) |
| R11 Offset/noise budget too loose | flip bench, 30 seeds at tt, slow_cold, fast_hot (rows flip_nand, flip_nor, offset_noise_nand, offset_noise_nor) | every flip code inside -61..31; offset/noise at most 5.34 (CI) | closed on the schematic; the model's residual bias waits for the model |
| R12 Metastable crowbar not budgeted | every bench classifies each firing as 0, 1 or undecided and fails on undecided; power bench prints rest times | no undecided firing in CI's run; power 11.04 uW at tt | partly open: rest times 4.4 to 4.9 ns (R5) |
| R14 Decision-time budget too optimistic | decision bench at slow_cold (row decision_time): both codes of the flip pair at a 10 ps largest step, the worse latch | 3.40 ns against 4 ns (CI) | closed on the schematic at slow_cold; crossings (`make crossings`, commit 47cbb3d's design, docs/crossings.md): 2.42 ns at slow_cold_hv, 2.73 ns at fast_hot_lv. On the drawn core (signoff/extracted.toml, outside CI): 4.07 ns with latch_nand's first drawing, 3.76 ns with its second (`signoff sim ... decision --corner slow_cold`), open until the extracted macro meets its other rows (pending, key extracted). The bench now times each pair code half a step past its own balance (notes/decision-half-step.md) |
| R15 CI time does not close | fresh-clone `.ci/run` | 34 minutes (R27) | open, see R27 |

Findings R3, R4, R6, R10 and R13 concern the model, the test-mode logic and the
mixed-signal run, which are not built yet; they are listed in signoff/pending
under those parts. The second review's cases are in docs/design_review.rst.

## Second round and the review of the revision (R16 to R27)

The trim bank of the architecture's Trim section and the matching sizes of R21
are in (cells/trim_bank.spice, latch_nand, latch_nor). Figures: trim_step at
each corner (`signoff sim signoff/aurbit.toml trim_step --corner C` on commit
52a6e81's design, anchors at reltol 1e-6), and CI's fresh-clone run of 52a6e81
(`.ci/run`, schematic, capture_ddr extracted) where a row says "CI".

| finding | test or run | result | state |
|---|---|---|---|
| R16 The trim weighs charge, not current | trim_step: transient-to-DC step ratio at -65/-64, -1/0 and 63/64 (rows tdc_nand, tdc_nor), step rows | NAND 1.01 / 0.95 / 1.05 at -65/-64, 0.98 / 0.97 / 1.06 at 63/64, but 0.69 / 0.34 / 1.05 at -1/0 (tt / slow_cold / fast_hot); NOR 0.90 / 0.89 / 1.00 at -65/-64, 0.97 / 0.83 / 1.07 at 63/64, 1.16 / 1.15 / 1.27 at -1/0. Steps: below | open: the large codes weigh current now; the -1/0 pair does not (signoff/pending, with three attempts each) |
| R17 A step proportional to the tail does not follow the noise | trim_step prints I_unit / I_tail and sigma / I_tail per corner; step rows | unit 15.2 / 12.5 / 17.4 nA; sigma/I_tail NAND 0.0194 / 0.0235 / 0.0172, NOR 0.0197 / 0.0244 / 0.0171; step/sigma NAND 0.270 / 0.270 / 0.282, NOR 0.276 / 0.268 / 0.320 | closed at tt and slow_cold inside 0.23 to 0.31; NOR at fast_hot 0.320, inside the locked 0.2 to 0.35 but 0.01 over the architecture's window |
| R18 DIBL bends a mirrored transfer | trim_step: largest local step over the mean (rows local_step_nand, local_step_nor); DC shape at 256 codes | NAND 1.05 / 1.04 / 1.07; NOR 1.11 / 1.22 / 1.10 (the DC shape alone at most 1.04 on the NOR); plain diode before: 1.61 / 1.46 / 1.33 (NAND, DC) | closed for the NAND; NOR open at slow_cold (pending) |
| R19 A bit remembers the last one | memory bench at tt and slow_cold (rows memory_nand, memory_nor) | NAND 0.0044 / 0.0045, NOR 0.0046 / 0.0239 sigma at tt / slow_cold (CI) | closed: the cause was latch_nand's floating stack node in the D chain, reset now (notes/latch_nand-memory-d1p.md) |
| R20 Narrow units drawn with m share one width error; switching them moves the tail | units 1u/5u; macro bench steps a trim word inside one transient and prints VBN and VBP excursions; trim_step prints trim settling | VBN 25.6 mV after the step against 25.5 mV from the clock alone, shift of a period's mean 0.5 mV; VBP 56.4 against 57.8, shift 2.8 mV (tt); settling 21.5 / 24.4 / 6.9 us (NAND, to 1 % of a unit) | closed for the tails' bias; settling is given to the tester (about 25 us) |
| R21 Offset/noise over budget | flip bench, offset/noise per latch over 30 seeds (rows offset_noise_nand, offset_noise_nor); no minimum-length device in the loop (tests/test_size.py) | NAND 4.74 / 4.42 / 5.34, NOR 3.07 / 1.89 / 4.97 (CI); flip codes inside -61..31 | closed on the schematic: at most 5.34 where 8 is the limit and 7 the aim |
| R22 The reset-current row measured what a static trim draws on purpose | power bench, row reset_current on the reset devices' current, bank static current printed | 3.1 nA at full scale (CI); power 11.04 uW with the banks | closed (the row's change below) |
| R23 The NAND's pull-down draws through its output in reset | steering pair to VVDD in reset; rows reset_current, reset_rails at full scale | 3.1 nA, X and Y 7.5 uV from their rail (CI) | closed on the schematic |
| R24 A cascode in the NOR's trim path starts each firing from 0 V | NOR pull-downs bare on the outputs; tdc rows | as R16 | open with R16 |
| R25 A unit copied from the tail's own reference cannot follow the noise | unit bias 1u/3u on VBN (notes/trim-bank-unit-bias-long-l.md); step rows | as R17 | closed as R17 |
| R26 A side's mirror gain error | tools/size.py: Pelgrom gain sigma of the 1u/0.4u mirror | 27 % at one unit, 16 % at full scale against the architecture's 10 %; 10 % would need about 7u at L = 0.4u, a drain of about 2.9 fF on the NOR's outputs against 1.5 fF | open: the two budgets of Trim rule 3 conflict for the NOR; the model (not built) must carry each seed's gain |
| R27 The CI budget | fresh-clone `.ci/run` of 52a6e81, then of 51d2643 | 34 minutes on 8 cores both times (spec 1557 s, fault 172 s; then spec 1680 s, fault 185 s, with the latch firings at a 0.2 ns step and four drawn blocks' configurations) | open: over the 30-minute aim; flip spends about 13 transients a latch and seed, trim_step about 13 CPU-min a corner |

R22, the row reset_current changed: with the trim bank, the macro draws the
banks' static current in every phase on purpose (budgeted in the power row), so
the macro's supply current in reset no longer tells whether trim current flows
through an output in reset, which is R1's risk. The row's figure (power.i_reset_na)
is now the current through the outputs' reset devices (latch_nand's reset PMOS,
latch_nor's reset NMOS, both outputs) averaged over each quiet reset window at
full scale (+127 on one latch, -128 on the other, and the other way), the worse
latch and window, under the same 1000 nA; reset_rails stays. The old figure is
printed as i_reset_supply_na, and the banks' static current as bank_static_ua
beside the power row. `signoff sim signoff/aurbit.toml power --corner tt` on the
trim bank's first version (branch h-benches, capture_ddr extracted): reset devices
3.7 nA (NOR; NAND 2.3 nA), supply current in reset 6.18 uA, banks 3.37 uA (both,
full scale), X and Y 9 uV from their reset rail, power 9.06 uW.
