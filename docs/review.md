# Design review table

The project's own table of the findings of the plan's review (Design review of
the Aurbit plan, findings R1 to R15) that the first-cut circuit touches: the
test or run that shows each closed, and its result. Figures are schematic runs
of `signoff sim signoff/aurbit.toml BENCH --corner C` or of CI's `signoff run`
unless a row says otherwise. "Open" rows stay in signoff/pending.

| finding | test or run | result | state |
|---|---|---|---|
| R1 NAND fingers conduct during reset | power bench at tt, codes +127/-128 and the flip pair: supply current in a quiet reset window; X, Y against their reset rail. Rows reset_current, reset_rails | 743.6 nA at full scale against 738.2 nA at the pair (both the bias reference's own 0.74 uA); X, Y 9 uV from VVDD (signoff run, schematic) | closed on the schematic: the unit sinks hang on t below the CK device, no head device |
| R2 The DDR mux selects the stage that is changing | capture_block bench (clkbuf, capture_ddr, iso; DR and DF from sources toggling a known pattern) at tt, slow_cold, fast_hot. Rows capture_bits, bit_runts; macro bench checks BIT on both phases | 22 of 22 bits and 0 runts at every corner; macro bench bit_stream_errors 0 at every corner | closed for the capture flop; the test with the real latches and trims toggled each period is not run (macro runs hold the trims) |
| R5 Power at code 0 leaves the latch on the saddle | power bench at tt: reltol 1e-4 against 1e-6 at the flip pair (row power_reltol); rest time of each latch (rows rest_nand, rest_nor, 1.5 ns) | 0.19 % apart; rest times 2.1 ns (NAND) and 8.4 ns (NOR, code -1) | open: the mid-rise half unit weighs a whole step in the transient, so code -1 sits within 3 nA of balance (notes/latch-trim-dynamic.md); rest_nand and rest_nor in signoff/pending |
| R7 Entering and leaving standby | startup bench: EN rises with every node at 0 V, whole macro with trims at +127, and the bias reference's probe; row bias_startup at every corner | bias_ratio 1.0044 / 1.0155 / 1.0013 (tt / slow_cold / fast_hot); first correct bit at cycle 1 / 2 / 1 (wake_ns 20 / 120 / 20) | closed for start-up; EN low for 10 us before the rise is not run (the bench starts from 0 V), and counting only after start waits for the test-mode logic |
| R8 Step cannot track corners with replica fingers | trim_step bench at tt, slow_cold, fast_hot (rows step_nand, step_nor) | nand_step_sigma 0.73 / 0.18 / 1.30, nor_step_sigma 1.37 / 0.53 / 2.56 (tt / slow_cold / fast_hot) | open: tail-biased latches from the self-biased reference are in, but the trim is charge-dominated and does not track (signoff/pending) |
| R9 Fingers weak enough are too heavy | trim_step bench: DNL minimum with transient steps at the carries 15/16, 31/32, 63/64 and -17/-16, -33/-32, -65/-64 (rows monotonic_nand, monotonic_nor) | nand_dnl_min -0.09 / -0.08 / -0.19, nor_dnl_min -0.09 / -0.27 / -0.12 (tt / slow_cold / fast_hot); steps 63/64 and -65/-64 printed | closed on the schematic; an earlier run at fast_hot read -3.07 (carries stepping backwards) and a rerun after the bench changed read -0.19, cause of the first not established (notes/latch_nand-carry-fasthot.md); the extracted latches wait for the layout |
| R11 Offset/noise budget too loose | flip bench, 30 seeds at tt, slow_cold, fast_hot (rows flip_nand, flip_nor) | every flip code inside -128..126; widest NAND at slow_cold, -79..116, where the step is smallest | flip rows met; the offset/noise ratio per corner waits for the model bench |
| R12 Metastable crowbar not budgeted | every bench classifies each firing as 0, 1 or undecided and fails on undecided (macro_bits, power, latchsim); power bench prints rest times | no undecided firing in any run; power 3.0 uW at tt with the flip pair | partly open: undecided fails everywhere, D chains sense through a low-trip (NAND) and a high-trip (NOR) first stage with little crowbar at the saddle, but the mid-rise half unit does not hold (see R5) |
| R14 Decision-time budget too optimistic | decision bench at slow_cold (row decision_time), flip-pair code farther from balance, worse latch | 2.92 ns (NAND; NOR 2.70 ns) against 4 ns | closed on the schematic at slow_cold; slow and cold at 1.32 V (crossings) not run |
| R15 CI time does not close | CI's signoff run on 8 cores, wall time per bench logged in the README | whole signoff run 20.5 min (spec 18 min, fault 2.5 min) in a `signoff run` of this design before the fresh-clone check; `make check` on a fresh clone of 4207578 with an empty HOME 19 min in all (spec 990 s, faults 100 s), trim_step with its DC shape at all 256 codes | closed for the first cut; the model, logic, cosim and layout checks will add to it |

Findings R3, R4, R6, R10 and R13 concern the model, the test-mode logic and the
mixed-signal run, which are not built yet; they are listed in signoff/pending
under those parts. The second review's cases are in docs/design_review.rst.

Second round and the review of the revision (R16 to R27): none is shown closed
yet. Their fix is the trim bank of the architecture's Trim section (static unit
sources from a unit bias of the bank's own, mirrored onto each output by one
short pull-down, the NAND's through a steering pair) and the matching sizes of
R21; that circuit is not on main, so the first cut's unit sinks still stand and
no run of this project speaks for R16 to R27. They stand in signoff/pending
(trim_bank, memory, and the missed rows step_nand, step_nor, rest_nand,
rest_nor).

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
