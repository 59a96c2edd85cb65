# Design review table

The project's own table of the findings of the plan's review (Design review of
the Aurbit plan, findings R1 to R15) that the circuit touches: the
test or run that shows each closed, and its result. Figures are from the fresh-clone `.ci/run` of
commit c2997ae, the design this table is committed with ("the sign-off run" or
"the CI run" below; README, Results), where
every bench simulates the drawn core (latch_nand, latch_nor, trim_bank,
capture_ddr) as its extraction and the other blocks as schematics, unless a row
says otherwise. "Open" rows stay in signoff/pending.

| finding | test or run | result | state |
|---|---|---|---|
| R1 NAND fingers conduct during reset | power bench at tt, full scale both ways: current through the outputs' reset devices in each quiet reset window (row reset_current, as R22 changed it); X, Y against their reset rail (reset_rails) | 2.96 nA; X, Y 7 uV from their rail (the sign-off run, extracted; 3.1 nA and 7.5 uV on the schematic, CI's fresh-clone run of 52a6e81) | closed: latch_nand's trim current goes to VVDD through the steering pair in reset; latch_nor's pull-downs carry nothing at 0 V |
| R2 The DDR mux selects the stage that is changing | capture_block bench (clkbuf, capture_ddr, iso; DR and DF from sources toggling a known pattern) at tt, slow_cold, fast_hot. Rows capture_bits, bit_runts; macro bench checks BIT on both phases | 22 of 22 bits and 0 runts at every corner; macro bench bit_stream_errors 0 at every corner (the sign-off run, extracted) | closed for the capture flop; the test with the real latches and trims toggled each period is not run (macro runs hold the trims) |
| R5 Power at code 0 leaves the latch on the saddle | power bench at tt: reltol 1e-4 against 1e-6 at the flip pair (row power_reltol); rest time of each latch (rows rest_nand, rest_nor, 1.5 ns) | 0.040 % apart (0.99 % before R32's mend); rest times 2.55 ns (NAND) and 4.89 ns (NOR) (the sign-off run, extracted; on the schematic 0.108 %, 4.91 and 4.36 ns, CI's run of 51d2643) | power part closed (R32: both runs now keep one charge floor, notes/power-reltol-rise.md); rest times open: the flip pair's codes sit within a step of balance, and the NOR's -1/0 weight (tdc_nor, 1.131 at tt) leaves code -1 1.8 nA from it; latch_nand's steering pedestal brought its rest from 4.9 to 2.5 ns; rest_nand and rest_nor in signoff/pending |
| R7 Entering and leaving standby | startup bench: EN held low for 10 us, then raised, whole macro with trims at +127; the bias reference's probe; row bias_startup at every corner | bias_ratio 1.0044 / 1.0155 / 1.0013; every bit correct from cycle 3 / 3 / 2 (220 / 220 / 120 ns after EN), 4 and 3 at slow_cold_hv and fast_hot_lv (`make crossings`) (the sign-off run, extracted; on 8bbc390's bank, whose start-up sensed VC alone, 9 / 3 / 2 and no wake-up in the record at slow_cold_hv) | closed for start-up from standby, wake-up stated in the README; the trim bank needed a start-up device (notes/trim-bank-startup.md) that senses vu as well as VC (notes/trim-bank-startup-kick.md); counting only after start waits for the test-mode logic |
| R8 Step cannot track corners with replica fingers | trim_step bench at tt, slow_cold, fast_hot (rows step_nand, step_nor) | NAND 0.241 / 0.239 / 0.243, NOR 0.250 / 0.242 / 0.296 (the sign-off run, extracted) | closed with the trim bank (R17, R25), on the extracted core at every corner |
| R9 Fingers weak enough are too heavy | trim_step bench: DNL minimum with transient steps at both codes of every major carry (rows monotonic_nand, monotonic_nor) | NAND -0.04 / -0.04 / -0.05, NOR -0.11 / -0.15 / -0.09 (the sign-off run, extracted) | closed on the extracted core at every corner |
| R11 Offset/noise budget too loose | flip bench, 30 seeds at tt, slow_cold, fast_hot (rows flip_nand, flip_nor, offset_noise_nand, offset_noise_nor) | every flip code inside -39..29; offset/noise NAND 3.23 / 2.99 / 3.22, NOR 2.32 / 1.61 / 3.34 (the sign-off run, extracted; a new mismatch draw, README; with 8bbc390's bank NAND 5.72 / 5.14 / 6.15, NOR 2.15 / 1.39 / 3.45) | closed for the transistors; the model's residual bias waits for the model |
| R12 Metastable crowbar not budgeted | every bench classifies each firing as 0, 1 or undecided and fails on undecided; power bench prints rest times | no undecided firing in the sign-off run; power 12.65 uW at tt (full scale, extracted) | partly open: rest times 2.5 and 4.9 ns (R5) |
| R14 Decision-time budget too optimistic | decision bench at slow_cold (row decision_time): both codes of the flip pair, each half a step past its own balance, at a 10 ps largest step, the worse latch | 3.23 ns (NAND; NOR 2.83) against 4 ns (the sign-off run, extracted); on the schematic 3.44 ns (CI's run of 51d2643); crossings below | closed on the extracted core at slow_cold. Crossings (`make crossings` on this design, docs/crossings.md): 2.28 ns at slow_cold_hv, 2.55 ns at fast_hot_lv |
| R15 CI time does not close | fresh-clone `.ci/run`; the sign-off run's wall times | 34 minutes (51d2643); 38.9 minutes (8596843, the drawn core extracted); 35.5 minutes (c2997ae, the CI run) | wall time within CI's 120 minutes on 8 cores; CPU open, see R28 |

Findings R3, R4, R6, R10 and R13 concern the model, the test-mode logic and the
mixed-signal run, which are not built yet; they are listed in signoff/pending
under those parts. The second review's cases are in docs/design_review.rst.

## Second round and the review of the revision (R16 to R27)

The trim bank of the architecture's Trim section and the matching sizes of R21
are in (cells/trim_bank.spice, latch_nand, latch_nor), and the core is drawn.
Figures: the sign-off run (above: `signoff run signoff/aurbit.toml`, the drawn
core extracted), trim_step at each corner unless a row says otherwise; schematic
figures of earlier runs are named as such.

| finding | test or run | result | state |
|---|---|---|---|
| R16 The trim weighs charge, not current | trim_step: transient-to-DC step ratio at -65/-64, -1/0 and 63/64 (rows tdc_nand, tdc_nor), step rows | NAND 0.950 / 0.913 / 0.954 at -65/-64, 0.985 / 0.975 / 0.974 at -1/0, 0.955 / 0.916 / 0.969 at 63/64 (tt / slow_cold / fast_hot); NOR 0.892 / 0.821 / 0.991 at -65/-64, 1.131 / 0.919 / 1.150 at -1/0, 0.882 / 0.819 / 0.983 at 63/64. Each pair's two balances are bracketed to 1/96 of a step (R34's search; 1/24 before, which read the NAND's slow_cold -65/-64 pair 0.882: notes/trim_step-tdc-resolution.md). The NAND's -1/0 pair weighed 0.69 / 0.34 on the schematic and 0.51 / 0.07 / 0.68 extracted until the steering pedestal (notes/latch_nand-steering-pedestal.md); its slow_cold figure, 0.913, is 0.013 inside the limit | closed for the NAND; open for the NOR (signoff/pending, three attempts recorded) |
| R17 A step proportional to the tail does not follow the noise | trim_step prints I_unit / I_tail and sigma / I_tail per corner; step rows | unit 15.24 / 12.52 / 17.75 nA; sigma / I_tail NAND 0.0220 / 0.0266 / 0.0198, NOR 0.0194 / 0.0240 / 0.0167; I_unit / I_tail over tt NAND 1 / 1.26 / 0.87, NOR 1 / 1.36 / 0.85 against sigma / I_tail 1 / 1.21 / 0.90 and 1 / 1.24 / 0.86; step/sigma NAND 0.241 / 0.239 / 0.243, NOR 0.250 / 0.242 / 0.296 | closed: every corner inside the architecture's 0.23 to 0.31 on the extracted core |
| R18 DIBL bends a mirrored transfer | trim_step: largest local step over the mean (rows local_step_nand, local_step_nor); DC shape at 66 codes (256 before R28) | NAND 1.052 / 1.081 / 1.024; NOR 1.145 / 1.058 / 1.085 (DC shape at 66 codes, R28). Before: NOR 1.289 at tt, code 15's balance from an inexact operating point of the floating half-unit node (notes/trim-bank-floating-bh.md); plain diode before: 1.61 / 1.46 / 1.33 (NAND, DC, schematic) | closed for both latches on the extracted core at every corner |
| R19 A bit remembers the last one | memory bench at tt and slow_cold (rows memory_nand, memory_nor) | NAND 0.0164 / 0.0053, NOR 0.0125 / 0.0164 sigma at tt / slow_cold, each within its resolution (0.030 / 0.026 and 0.024 / 0.030 sigma: the two balances' brackets by R34's search); 0.0039 / 0.0040 and 0.0218 / 0.0138 by the old search | closed on the extracted core: latch_nand's floating stack node in the D chain reset (notes/latch_nand-memory-d1p.md); latch_nor's stacked first-inverter NMOS made one device (0.062 to 0.014 sigma at slow_cold, notes/latch_nor-memory-stack-node.md) |
| R20 Narrow units drawn with m share one width error; switching them moves the tail | units 1u/5u, each drawn (trim_bank's array); macro bench steps a trim word inside one transient and prints VBN and VBP excursions; trim settling in the clocked macro by `make settle` (R36, docs/settling.md) | VBN 24.3 mV after a full-scale step against 11.8 mV from the clock alone, the next period's mean 4.2 mV off and back within about 100 ns; VBP 69.6 against 53.1 mV, shift 3.0 mV (tt). With 8bbc390's bank, before the start-up's sense pair (its sink's gate on VBN): 15.7 against 14.3 mV, shift 0.06 mV. Settling of the bank alone, unclocked (trim_step's old transient): 134 / 96 / 25 us (NAND) and 119 / 78 / 21 us (NOR) to 1 % of a unit, 21.5 / 24.4 / 6.9 us on the schematic; the cause is the drawn drain lines' coupling to the switched gate lines (notes/trim-bank-settling-extracted.md). In the clocked macro: not measured (R36) | closed at a fixed code; after a trim write the tails' bias moves for about 100 ns; the bank's settling: see R36 |
| R21 Offset/noise over budget | flip bench, offset/noise per latch over 30 seeds (rows offset_noise_nand, offset_noise_nor); no minimum-length device in the loop (tests/test_size.py) | NAND 3.23 / 2.99 / 3.22, NOR 2.32 / 1.61 / 3.34; flip codes inside -39..29. The previous draw of seeds (8bbc390's bank, four fewer devices before the latch) gave NAND 5.72 / 5.14 / 6.15 and NOR 2.15 / 1.39 / 3.45: the 30-seed figure moves that much between draws | closed: at most 6.15 in either draw where 8 is the limit |
| R22 The reset-current row measured what a static trim draws on purpose | power bench, row reset_current on the reset devices' current, bank static current printed | 3.10 nA at full scale; banks 4.79 uA; power 12.65 uW | closed (the row's change below) |
| R23 The NAND's pull-down draws through its output in reset | steering pair to VVDD in reset; rows reset_current, reset_rails at full scale | 3.10 nA, X and Y 9 uV from their rail | closed |
| R24 A cascode in the NOR's trim path starts each firing from 0 V | NOR pull-downs bare on the outputs; tdc rows | as R16 | open with R16 |
| R25 A unit copied from the tail's own reference cannot follow the noise | unit bias 1u/3u on VBN (notes/trim-bank-unit-bias-long-l.md); step rows | as R17 | closed as R17 |
| R26 A side's mirror gain error | tools/size.py: Pelgrom gain sigma of the 1u/0.4u mirror; offset/noise at the corner where step/sigma is smallest | 27 % at one unit, 16 % at full scale against the architecture's 10 %; 10 % would need about 7u at L = 0.4u, a drain of about 2.9 fF on the NOR's outputs against 1.5 fF. Offset/noise where step/sigma is smallest (slow_cold for both): NAND 2.99, NOR 1.61 (5.14 and 1.39 with the previous draw), inside 7 | the offset/noise part closed; the gain part open: the two budgets of Trim rule 3 conflict for the NOR; the model (not built) must carry each seed's gain |
| R27 The CI budget | the sign-off run's wall and CPU times (README, Bench wall times); fresh-clone `.ci/run` | at 8596843: sign-off simulations about 222 CPU-minutes against 240, 38.9 minutes for the fresh-clone `.ci/run`. The budget is now 130 (R28): the CI run took 203.7 CPU-minutes and 35.5 minutes | replaced by R28 (open) |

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

## Third round and its review (R28 to R38)

The drawn core's review (design review, third round and its review). Figures:
the fresh-clone `.ci/run` of c2997ae on this 8-core machine (2026-12-25; "the
CI run" below, README, Results), unless a row names another run; the records
made outside CI are generated files in docs/ with the run that made each.

| finding | test or run | result | state |
|---|---|---|---|
| R28 CI does not fit a two-core machine | `.ci/run` prints its own CPU time (user and system of all it ran) and the cores it saw on its last line; the README's bench table gives each bench's wall time and CPU-minutes from the CI run | Not met on this machine today: `ci: CPU time 203.7 CPU-minutes (user 12134 s, system 90 s) on 8 cores, exit 0; budget 130 CPU-minutes` (flip 96.9 against its 40, trim_step 40.4 against 20, startup 17.2 against 10, power 12.9 against 8; README, Bench wall times and CPU). f908a7b's fresh-clone run, the same report, printed 198.1 beside settle runs. The same benches printed 110.8 on this machine's previous boot (842e2c9), whose single-thread speed was about twice today's (a flip seed 30 CPU-s there, 65 here, same figures). Cost cut by: trim settling out of trim_step into `make settle` (R36); the balance search of R34; trim_step's DC shape at 66 codes (every 8th and -16..15) instead of 256, which moves the DNL minimum by at most 0.005 LSB and the largest local step by 0.011 (docs/search-comparison.md, from the old run's full tables); flip's DC zeros by a secant from code 0; trim_bank's dummy half unit no longer floats (an operating point took 3700 to 4600 Newton iterations, now about 5: notes/trim-bank-floating-bh.md); the 0.1 ns step cap only near CLK edges in the macro, power and capture_block benches, the macro's runs 1 and 2 ending at 500 ns. Same rows, limits, 30 seeds, three corners and fault | open (signoff/pending, ci_cpu): under 130 only on the faster boot; next, flip's fixed costs per seed (27 of 57 s are operating points and set-up) and a flip search that walks from the predicted code; the model's share (R33) waits for issue 7 |
| R29 The DC shape does not carry the transient transfer | - | - | open: the model (issue 7): fixed-code anchors for every seed |
| R30 The bias row has little margin where the step is largest | - | - | open: the model (issue 7) measures each seed's local step; the repair (the NOR's pull-down under a cascode, a wider mirror) follows it |
| R31 The bank's bias state is not the same in every bench | VC: hand runs of the startup deck to EN + 30 us and of the macro's and latchsim's operating points (notes/trim-bank-bias-state.md). The NAND's offset/noise: the flip bench at tt on a copy whose latch gets the old bank's mismatch draw from a dummy of 97 MOS and 3 MIM (notes/flip-nand-offset-draw.md). `make biasstate` (tools/biasstate.py, signoff/dev_biasstate.toml): the table below | VC: one state, 0.660 V in the macro and in latchsim at tt; the startup deck's 0.89 V was read while the bank still settled after its start-up (0.727 V at its record's end, 0.661 V from EN + 10 us). Offset/noise: the draw, not the circuit (5.66 on the old draw with today's circuit, against 5.72; 3.23 on today's draw). Table: VC within 1.53 mV, unit current within 0.86 % at every corner; latch_nand's pull-downs -1.82 to +1.67 %; latch_nor's mirror inputs 3.9 to 6.5 % below the macro's at its firing | VC and both causes closed; the currents open (signoff/pending, bias_state): the clocked macro's gate lines sit at a baseline the kicks of each firing build over about ten periods, which no bench that starts a firing from an operating point sees; its repair is the NOR's pull-down under a cascode (R30, R37) |
| R32 A row at its edge with an unexplained rise | power bench by hand at both reltols, the NOR's firings compared (notes/power-reltol-rise.md); row power_reltol | 0.040 % (was 0.99 %): pair_a at reltol 1e-4 runs with chgtol 1e-16, so that both runs keep one charge floor (reltol x chgtol = 1e-20 C) and differ in reltol alone; the row's definition (power at the flip pair, reltol 1e-4 against 1e-6) unchanged | closed |
| R33 The model bench's cost was not counted | - | - | open: the model (issue 7) |
| R34 A secant on the early voltage can miss the final decision's balance | latchsim.balance_secant: a secant on the early differential voltage of X and Y places the firings; a balance is accepted only when two final decisions half its tolerance either side differ, else bisected. tests/test_balance_secant.py: known balance on either side, a weight that changes during the firing, an edge kick, unequal latches in both orders, a firing that never decides, decisions falling with the injection. Old and new search side by side once (docs/search-comparison.md) | docs/search-comparison.md (runs of 2026-12-25; the old search on a copy of 76872d6 with the half-unit mend, the new from the CI run): every trim_step anchor at the three corners within 0.7 of the old search's bracket (1/12 of a step) of the old balance; the rows' figures within what those brackets allow (tdc ratios moved by at most 0.072, the largest local step by 0.056 LSB, the DNL minimum by 0.020 LSB, steps/sigma not at all), so no figure moved by more than its old tolerance; flip, ten seeds at tt: the same flip code for every seed and latch, offsets within 3.6 nA (brackets: old 4 nA, new 5 nA), offset/noise NAND 4.254 / 4.254, NOR 2.442 / 2.448. Cost: trim_step firings 105 / 100, 104 / 104, 104 / 105 old against 66 / 107, 71 / 113, 68 / 83 new (NAND / NOR; tt, slow_cold, fast_hot), the new with the tdc pairs at 1/96 and the others at 1/24 instead of 1/12; flip's offset transients 176 against 146 | closed |
| R35 An anchor at a seed's own balance makes model_agreement circular | - | - | open: the model (issue 7) |
| R36 Ten millivolts is 30 % of a weak-inversion current; the bank alone is not the macro | `make settle` (tools/settle.py, signoff/settle.toml): the whole macro clocked, the word stepped, each pull-down's current at each firing, docs/settling.md; the bias-state rule in currents (R31's table); the extracted bank's slow settling by hand runs (notes/trim-bank-settling-extracted.md) | Settling in the clocked macro: no figure. The record of 2026-12-25 (docs/settling.md) holds runs that stopped on 'timestep too small' every 2.5 to 40 us, at CLK rises or inside a firing: at tt and slow_cold t1 failed after six restarts (a t run is 190 us at tt), at fast_hot t1, t2 and r1 ran through and r2 stopped four times; the runs left were stopped by hand for the session's time; hand runs of t1 at tt to 25 us with gear or trap, itl4 = 100, the macro's nodeset or a 0.25 ns largest step stopped the same way, one with a 1 ns largest step ran through (notes/settle-clock-edge-stalls.md). The extracted bank's settling six times slower than its schematic: the drawn drain lines couple the switched gate lines into the bank (notes/trim-bank-settling-extracted.md). Bias state: R31's table | open (signoff/pending, trim_settling and bias_state): the cause of the stops comes first, then the record; the tester's 150 us wait stands on the bank's unclocked extracted figures |
| R37 The bias row takes the worse latch at the worst corner | tdc and local-step rows (trim_step) | tdc_nor 1.131 / 0.819 / 1.150 (worst pairs -1/0, 63/64, -1/0; tt / slow_cold / fast_hot); local_step_nor 1.145 / 1.058 / 1.085 | tdc_nor open with its repair scheduled after the model (signoff/pending); local_step_nor met at every corner by both searches on the mended bank (1.289 at tt before was code 15's balance from an inexact operating point, notes/trim-bank-floating-bh.md) |
| R38 The rest rows ask a firing at the flip pair to resolve in 1.5 ns | power bench, rows rest_nand, rest_nor | rest_nand 2.55 ns, rest_nor 4.89 ns at tt (the flip pair's firings) | open, not eased: pending with the analysis and three attempts; at a release they stand as out of reach with their best figures |

### The trim bank's bias state (R31, R36)

The largest deviation of latchsim's two states (firing, saddle) from the
clocked macro's settled state, at codes 0 and -1 (the nominal flip pair), no
mismatch, the drawn core extracted; read from docs/bias_state.md (generated by
`make biasstate` from its run on 842e2c9, whose cells this commit keeps; the
full table gives every value and the macro's own drift). A side whose units
are all off carries leakage only and is compared against a tenth of one unit
(tools/biasstate.py, FLOOR_UNITS). Criterion (architecture, Conventions, Bias
state): currents within 1 %, VC within 10 mV.

| corner | VC (mV) | unit current (%) | latch_nand's pull-downs (%) | latch_nor's mirror inputs (%) | met |
|---|---|---|---|---|---|
| tt | -1.28 (NAND, saddle, 0) | +0.86 (NOR, firing, 0) | +1.67 (firing, -1) | -6.50 (saddle, 0) | VC, unit; not the currents |
| slow_cold | -1.46 (NAND, saddle, -1) | +0.69 (NOR, firing, 0) | +1.27 (firing, -1) | -5.66 (saddle, -1) | VC, unit; not the currents |
| fast_hot | -1.53 (NAND, saddle, 0) | +0.82 (NOR, firing, 0) | -1.82 (saddle, 0) | -4.18 (saddle, -1) | VC, unit; not the currents |

The NOR's difference is the clocked baseline of its gate lines (GA 141.97 mV
in the macro against 139.80 mV in latchsim at tt, code 0; notes/trim-bank-bias-state.md):
in the macro its trim at the firing is about 4 to 6.5 % stronger than flip and
trim_step measure (step/sigma 0.250 at tt would read about 0.26, 0.296 at
fast_hot about 0.31, inside 0.35). The NAND's, 1.3 to 1.8 %, is of the same
kind, smaller behind its cascode. Starting every firing from a clocked pre-run
at its code would cost about twenty times the benches' CPU against CI's budget
(R28); the repair is in the circuit (R30, R37).

## Documents

| finding | test or run | result | state |
|---|---|---|---|
| The README named neither the unit of step and sigma nor where a trim word holds | - | - | closed in the README: a CKL-gated differential current, 20 kHz to 100 GHz; trim found again where used |
