# Aurbit: metastability entropy source for IHP SG13G2

Aurbit is an analog macro on IHP SG13G2 (1.2 V sg13_lv MOS only) that gives a
battery-management PMIC raw random bits for authenticating its battery pack. A
NAND SR latch fired into metastability on the rising clock edge and a NOR SR
latch fired on the falling edge give two raw bits per period of a 10 MHz clock
(20 Mb/s). Each latch has a signed 8-bit trim: a trim bank of 1u/5u PMOS unit
sources (binary-weighted groups, a mid-rise half unit), copied from a unit bias
of the bank's own whose slope over the corners follows the latches' noise, sums
each side's units into a cascoded mirror input whose follower drives one short
NMOS pull-down on each latch output (latch_nand's through a cascode and a
current-steering pair that sends it to VVDD in reset). The latches are biased
from an all-MOS self-biased reference; a dual-edge TSPC capture flop with a
hold-stage multiplexer delivers QR, QF and the double-rate stream BIT; a PMOS
header with an enable pin switches the macro's supply, and isolation cells hold
the outputs at 0 while it is off. Every block is a hand-written transistor
netlist. The core is drawn (layout/core.py, gdstk on the kit's layers): the
capture flop, both latches and the trim bank, each DRC and LVS clean in its own
configuration, and every bench of the macro simulates those four blocks as their
extractions (capacitance) with the other blocks (header, bias, clkbuf,
trim_decode, iso) as schematics. The Python model and the test-mode logic are
not built. Not signed off: signoff's verdict is SIGNOFF OPEN while rows stand in
signoff/pending.

## Block diagram

```
 VDD ─► header ─► VVDD (switched by EN) ── powers every block below but iso
 EN  ─┘
                    bias (self-biased, fixed inversion level) ─ VBN VBP ─┐
 CLK ─► clkbuf ─ CKL ───────────────────────────────────────────────┐    │
              └─ CKC ─────────────────────────────┐                 ▼    ▼
 TRIM_NAND[7:0] ─► trim_decode ─ AN BN ─► trim_bank ─ GAN GBN VCN ─► latch_nand (rise) ─ DR ─┐ capture_ddr ─ qr qf bit ─► iso (VDD, EN) ─► QR QF BIT
 TRIM_NOR[7:0]  ─► trim_decode ─ AR BR ─► trim_bank ─ GAR GBR ─────► latch_nor  (fall) ─ DF ─┘
 aurbit_test (not built yet; SO and ALARM are tied low at iso's inputs) ─► SO ALARM
```

Blocks, one hand-written SPICE subcircuit a file in `cells/`, with the reasons
for the sizes beside the devices: `header`, `bias`, `clkbuf`, `trim_decode`,
`trim_bank` (used twice), `latch_nand`, `latch_nor`, `capture_ddr`, `iso`; `cells/aurbit.spice` wires them
(ports: CLK EN TRIM_NAND7..0 TRIM_NOR7..0 QR QF BIT SO ALARM VDD VSS).

## Results

Every figure below comes from the fresh-clone `.ci/run` of commit c2997ae
(the design of this commit; the commits after it change documents and the
records made outside CI) with an empty HOME on this 8-core machine
(2026-12-25, exit 0, 35.5 minutes: signoff's spec checks 1732 s, the fault 157
s; verdict SIGNOFF OPEN: every failure is on signoff/pending; 203.7
CPU-minutes, over the budget of 130: Bench wall times and CPU below). A first
run of the same commit, beside other simulations, printed the same report, and
so did the fresh-clone `.ci/run` of f908a7b (documents and notes changed since;
exit 0, 43.6 minutes, 198.1 CPU-minutes, beside two to four settle
transients). In every bench latch_nand, latch_nor, trim_bank (its parallel
units merged, `make pex`) and capture_ddr are simulated as their extractions
(Magic, capacitance only) and the other blocks as their schematics; signoff's
table prints these rows as "met on the schematic", and its notes name the
blocks each bench took from their schematics (header, bias, clkbuf,
trim_decode, iso and the kit cells); the run folders' netlists hold the four
extractions. The figures are labelled extracted: the drawn core extracted, the rest
schematic. The wires between the blocks are not drawn and stay estimated loads in
cells/aurbit.spice. Nothing here comes from a model: the model is not built.
Corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C), fast_hot (ff, 1.32 V,
85 C).

| row (specification) | limit | figure | corners | bench | state |
|---|---|---|---|---|---|
| function_typical: bits per 10 MHz period | 2 | 2 | tt | macro | met, extracted |
| function_corners | 2 | 2, 2, 2 | tt, slow_cold, fast_hot | macro | met, extracted |
| bias_startup: I(2 us after EN) / I(settled) | 0.9 to 1.1 | 1.0044, 1.0155, 1.0013 | tt, slow_cold, fast_hot | startup | met, extracted |
| flip_nand: flip code, 30 seeds | -128 to 126 | -39..26, -37..24, -35..26 | tt, slow_cold, fast_hot | flip | met, extracted |
| flip_nor: flip code, 30 seeds | -128 to 126 | -19..24, -18..18, -17..29 | tt, slow_cold, fast_hot | flip | met, extracted |
| step_nand: step / noise sigma (both as a gated differential current, below) | 0.2 to 0.35 | 0.241, 0.239, 0.243 | tt, slow_cold, fast_hot | trim_step | met, extracted |
| step_nor: step / noise sigma | 0.2 to 0.35 | 0.250, 0.242, 0.296 | tt, slow_cold, fast_hot | trim_step | met, extracted |
| monotonic_nand: DNL minimum | >= -1 LSB | -0.03, -0.03, -0.03 | tt, slow_cold, fast_hot | trim_step | met, extracted |
| monotonic_nor: DNL minimum | >= -1 LSB | -0.10, -0.16, -0.09 | tt, slow_cold, fast_hot | trim_step | met, extracted |
| decision_time | <= 4 ns | 3.23 (NAND; NOR 2.83; worse code of the flip pair, half a step past its balance, 10 ps step) | slow_cold | decision | met, extracted |
| power at 10 MHz | <= 16 uW | 12.65 (full scale; 6.87 at the flip pair) | tt | power | met, extracted |
| standby, EN low | <= 50 nA | 12.5 | fast_hot | standby | met, extracted |
| bias \|P(1) - 0.5\|, trim found at the same corner (a trim word holds only where it was found: below) | <= 0.08 | - | | model | not built, pending |
| model_agreement | <= 1 LSB | - | tt | model | not built, pending |
| entropy, no_repetition_alarm (stretch) | 0.995 bit/bit, 0 alarms | - | | model | not built |
| logic_bench, logic_bench_ran, logic_reset, logic_cosim | | - | | logic_sim, cosim | not built, pending |
| flow_violations, slack_slow, slack_fast, flow_derate | | - | | logic_flow | not built, pending |

The project's own rows (review findings kept as rows), same run:

| row | limit | figure | corners | bench | state |
|---|---|---|---|---|---|
| offset_noise_nand (R21): offset/noise, 30 seeds | <= 8 | 3.24, 2.99, 3.22 | tt, slow_cold, fast_hot | flip | met, extracted |
| offset_noise_nor (R21) | <= 8 | 2.33, 1.61, 3.34 | tt, slow_cold, fast_hot | flip | met, extracted |
| tdc_nand (R16, R24): transient-to-DC step, worst of -65/-64, -1/0, 63/64 | 0.9 to 1.1 | 0.950, 0.913, 0.954 | tt, slow_cold, fast_hot | trim_step | met, extracted |
| tdc_nor (R16, R24) | 0.9 to 1.1 | 1.131, 0.819, 1.150 | tt, slow_cold, fast_hot | trim_step | missed, pending |
| local_step_nand (R18): largest local step / mean | <= 1.2 | 1.052, 1.081, 1.024 | tt, slow_cold, fast_hot | trim_step | met, extracted |
| local_step_nor (R18) | <= 1.2 | 1.145, 1.058, 1.085 | tt, slow_cold, fast_hot | trim_step | met, extracted |
| memory_nand (R19): balance after a 0 and after a 1 | <= 0.05 sigma | 0.0164, 0.0053 (resolution 0.030, 0.026) | tt, slow_cold | memory | met, extracted |
| memory_nor (R19) | <= 0.05 sigma | 0.0125, 0.0164 (resolution 0.024, 0.030) | tt, slow_cold | memory | met, extracted |
| capture_bits (capture flop, known pattern) | 22 of 22 | 22, 22, 22 | tt, slow_cold, fast_hot | capture_block | met, extracted |
| bit_runts (R2) | 0 | 0, 0, 0 | tt, slow_cold, fast_hot | capture_block | met, extracted |
| bias_settled_range (second review case 4) | 0.15 to 0.6 uA | 0.295, 0.176, 0.432 | tt, slow_cold, fast_hot | startup | met (bias schematic) |
| reset_current (R1, R22: current through the outputs' reset devices in reset, full scale) | <= 1000 nA | 2.96 | tt | power | met, extracted |
| reset_rails (R1) | <= 10 mV | 0.007 | tt | power | met, extracted |
| rest_nand (R5) | <= 1.5 ns | 2.55 | tt | power | missed, pending |
| rest_nor (R5) | <= 1.5 ns | 4.89 | tt | power | missed, pending |
| power_reltol (R5) | <= 1 % | 0.04 | tt | power | met, extracted |
| vvdd_droop (header) | <= 30 mV | 20.9, 19.4, 22.6 | tt, slow_cold, fast_hot | header | met (header schematic) |

Other figures of the same run (tt / slow_cold / fast_hot, extracted): one unit
15.24 / 12.52 / 17.75 nA; noise sigma 73.8 / 58.4 / 88.6 nA (NAND) and 64.9 /
48.7 / 77.2 nA (NOR). The step and sigma are both in the unit of a
differential current i at the latch's X and Y (i/2 out of one node, i/2 into
the other) that flows only while the latch evaluates (gated by CKL), as the
trim's pull-downs do; sigma is .noise of V(X) - V(Y) at the code-0 saddle over
20 kHz to 100 GHz, referred to i through the DC transimpedance. A current left
on through reset pulls X and Y apart over the reset devices before the edge and
makes the step read lower (NAND step/sigma about 0.175,
notes/latchbench-injection-gated.md). Tail current at the saddle 3.36 / 2.20 /
4.49 uA (NAND) and 3.35 / 2.03 / 4.61 uA (NOR); transient-to-DC weight of the -1/0
pair 0.985 / 0.975 / 0.974 (NAND) and 1.131 / 0.919 / 1.150 (NOR). Trim settling
(the word stepped in the clocked macro, `make settle`, outside CI): not
measured. Its runs of 2026-12-25 stopped on 'timestep too small' every few
microseconds (at CLK rises or inside a firing), where a run needs 35 to 190 us:
at tt and slow_cold the first run failed after its six restarts, at fast_hot
three of the four ran through and the fourth stopped four times, and the
runs left were stopped by hand for the session's time (docs/settling.md, notes/settle-clock-edge-stalls.md; signoff/pending,
trim_settling). The bank alone, unclocked and extracted (trim_step's transient
before design review R36 moved it out), settles after a full-scale step to 1 %
of a unit in 134 / 96 / 25 us (NAND) and 119 / 78 / 21 us (NOR; the sign-off
run of 8596843; at slow_cold and fast_hot 96.4 / 25.3 and 78.4 / 21.7 us again
in the old-search runs of 2026-12-25), 21.5 / 24.4 / 6.9 us on the schematic: the drawn drain lines couple each switched gate line
into the bank (notes/trim-bank-settling-extracted.md). Until the clocked record
stands, the tester waits 150 us after writing a trim word before it counts,
from those unclocked figures, not from a clocked run. A trim word is valid only
at the supply and temperature where it was found: held from 27 C, 1.2 V to 85
C, 1.32 V it leaves the latch off balance by more than the bias limit allows,
so the trim is found again at the condition of use. (That drift comes from a
schematic run with mismatch at typical process made outside the project's
benches; no bench here measures it yet, and the bias row's model is not built.)
Wake-up after 10 us of standby
with both trims at +127: every bit correct from cycle 3 / 3 / 2 (220 / 220 / 120
ns after EN), and at the crossing corners 4 (slow_cold_hv) and 3 (fast_hot_lv):
the bank's start-up senses both VC and vu (notes/trim-bank-startup-kick.md).
Power at full scale 12.65 uW with the banks' static 4.79 uA; latch_nand's
pedestals take about 1.9 uW of it. VBN and VBP while the macro bench changes a
trim word inside the transient (tt, full scale): VBN 24.3 mV peak against 11.8
mV from the clock alone, and the mean of the period after the change 4.2 mV
off, back within about 100 ns; VBP 69.6 against 53.1 mV, shift 3.0 mV. Before
the start-up's sense pair, whose sink has its gate on VBN, the shift was 0.06
mV; the cause of the difference was not analysed. Offset/noise: the NAND's
moved from 5.72 / 5.14 / 6.15 to 3.23 / 2.99 / 3.22 when the bank's start-up
added four devices before the latches in the netlist. ngspice draws the kit's
mismatch device by device in netlist order, so every seed drew new values for
the latch; the same circuit on the old draw gives 5.66 at tt
(notes/flip-nand-offset-draw.md). Both draws stay under the limit of 8. Sizing: `python3
tools/size.py`.

![macro bench waveforms at tt](docs/macro_waves.png)

![flip codes of 30 seeds a corner](docs/flip_codes.png)

Made by `tools/plots.py` (`make plots`) from the run folder of the CI run
above; extracted.

## Layout

![the core as placed by layout/core.py](docs/core_layout.png)

The core's four leaf blocks are drawn by one gdstk script (`layout/core.py`,
`make gds`, kit layers, wires placed by the script) and placed in a core cell:
latch_nand's trim bank below (upside down, its strip of gate lines and code
inputs facing up), the latch row (latch_nand, capture_ddr on the axis,
latch_nor, the latches' inner edges mirror images about the flop's axis), and
latch_nor's trim bank above. The wires between blocks are not drawn; the
macro's benches carry them as the estimated loads of cells/aurbit.spice. Each
block has its own kind-analog configuration (DRC in the kit's KLayout deck,
LVS and extraction by Magic and netgen, one row on the block alone at tt,
slow_cold and fast_hot), which CI runs; signoff/aurbit.toml simulates the same
extractions in every bench of the macro.

| block | size | area | extracted wiring | plan | row on the block alone (extracted) |
|---|---|---|---|---|---|
| capture_ddr | 21.75 x 7.55 um | 164.21 um2 | 46.48 fF | two rows, Metal2 channel | capture_alone_bits 22 of 22 |
| latch_nand | 20.24 x 8.84 um | 178.92 um2 | 23.74 fF (X 1.972, Y 1.974; steering nodes pa, pb 1.874 each) | memory-cell style, mirror halves, X/Y twisted at the axis; tails one 7u finger each on their side below; the steering pedestals on the VBN bar beyond its pad | latch_alone_decisions 12 of 12 |
| latch_nor | 14.00 x 11.73 um | 164.15 um2 | 17.69 fF (X 1.907, Y 1.906) | as latch_nand; tails 4 fingers of 3u/1u a side | lnor_alone_decisions 12 of 12 |
| trim_bank (twice) | 156.82 x 78.02 um | 12235 um2 | 2748 fF (mostly the static gate lines; GA, GB 3.4 fF) | 22 x 16 unit array with a dummy ring, groups common-centroid about the centre (the script asserts each group's centroid), A and B mirrored; switch strip (start-up and its sense pair at the axis) and MIM capacitors below; VC alone on its Metal2 track | bank_alone_weights 9.2 / 7.9 / 21.8 % (limit 30 %) |
| core (placed) | 156.82 x 173.76 um | 27250 um2 | not extracted as a whole | | |

Figures: `signoff run signoff/BLOCK.toml` of this commit's design (each SIGNOFF
PASS); areas are signoff's CELL.area_um2 and the core's bounding box from `make
gds`; the node split from `signoff extract` of the same drawings. DRC clean, LVS
matched and `layout/rules.py` (LU.b and the wide-line spacing rules) 0
violations for every block. The layout fault bank_group_other_side
(signoff/trim_bank.toml: group A3 drawn on side B's drain line, a patch to a
copy of layout/core.py) is caught by LVS. Decision nodes: in the first drawings
X and Y carried about 4 fF each and the extracted latches missed decision_time
(latch_nand 4.51 ns at slow_cold); redrawn like a memory cell they carry about
2 fF, matched within 0.003 fF (notes/layout-latch_nand-decision-nodes.md,
notes/layout-latch_nor-decision-nodes.md). Not mirrored: each latch's X/Y
crossing at the axis (X jogs on Metal1, Y hops on Metal2; 0.025 fF apart at
most), latch_nand's third D stage and local CKB inverter, and the bank's
centre devices and B7's switch group (notes/layout-*.md). latch_nand's CKB
track runs past both steering nodes so each sees 0.377 fF of CKB: with the
first pedestal drawing only pb lay under it (1.26 fF) and the latch decided 0
at every code (notes/latch_nand-steering-pedestal.md).

On the way to judging the macro on the drawn core (commits 49e8db9 to d66ce6f
ran it outside CI, as signoff/extracted.toml): the start-up at slow_cold (the
bank's VC lifted by vu at power-up, notes/layout-trim_bank-vc-coupling.md),
trim_step's settle transient at slow_cold (notes/latchbench-timestep-retry.md),
decision_time 4.07 ns with latch_nand's first drawing, tdc_nand's -1/0 pair at
0.07 (notes/latch_nand-steering-pedestal.md), memory_nor 0.062 sigma at
slow_cold (notes/latch_nor-memory-stack-node.md), the macro's operating point
at slow_cold (notes/macro-op-slow-cold.md) and, at the crossing corner
slow_cold_hv, no wake-up in the startup record (notes/trim-bank-startup-kick.md). Two bench changes came from those
runs: the latch firings' largest step is 0.2 ns (0.5 ns put the extracted
latch_nor three codes off, notes/latchbench-step-extracted.md), and the decision
bench times each flip-pair code half a step past its own balance
(notes/decision-half-step.md).

## Commands

    make          # simulates the whole macro at typical (macro bench) and prints its figures
    make gds      # draws the core's drawn blocks into build/gds/ (layout/core.py)
    make pex      # trim_bank's extraction with its parallel units merged, which the macro's benches simulate
    make crossings  # each block's shortest bench at the crossing corners, into docs/crossings.md (outside CI)
    make settle     # trim settling in the clocked macro at three corners, into docs/settling.md (outside CI)
    make biasstate  # the trim bank's bias state, macro against the command benches, into docs/bias_state.md (outside CI)
    make check    # the test command: GDS drawn, trim_bank extracted and merged, gm/ID tables rebuilt
                  # and compared, sizes, pytest,
                  # layout/rules.py on the GDS,
                  # signoff run on every configuration in signoff/, then signoff/pending

`.ci/run` calls `make check`. Each command does its own set-up (a Python venv
in `.venv` from the pinned `requirements.txt`).

Tools the project needs, found on the machine and not installed by it:
`signoff` (the project's sign-off command), ngspice 45 with the IHP SG13G2 kit
under `$PDK_ROOT` (OSDI PSP models), Python 3.11 with venv, GNU make. The
sign-off verdict is the last line of `signoff run`: only **SIGNOFF PASS** is
signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN:
this macro is not signed off.

## Bench wall times and CPU (8 cores)

From the fresh-clone `.ci/run` named in Results (signoff runs eight
simulations at once, each ngspice on one thread, and nothing else ran beside
it). Wall time of each run from its run folder's first and last file, or as the
command bench prints it; CPU as the command benches print it (flip, trim_step,
memory, decision: their ngspice processes' user and system time), and for the
plain decks (never waiting for a core) their wall time from the folder's file
times, an estimate: the first run of the same commit, beside other runs, gave
standby 23 s and power 213 s by the same reading, so a folder's first file
need not mark its run's start.
Budget: the architecture's (Budgets), 130 CPU-minutes in all.

| bench | runs | wall time of one run | CPU-minutes | budget |
|---|---|---|---|---|
| flip | 30 seeds x 3 corners | 40 to 131 s, median 64 s | 96.9 | 40 |
| trim_step | 3 corners | 561, 627, 454 s (tt, slow_cold, fast_hot; the two latches side by side) | 40.4 | 20 |
| startup | 3 corners | 338 to 349 s | 17.2 | 10 |
| power | tt | 772 s | 12.9 | 8 |
| macro | 3 corners | 193 to 205 s | 9.9 | 10 |
| memory | tt, slow_cold | 224, 212 s | 8.8 | 6 |
| standby | fast_hot | 342 s | 5.7 | 4 |
| capture_block | 3 corners | 85 to 97 s | 4.5 | 7 |
| decision | slow_cold | 272 s | 2.8 | 4 |
| header | 3 corners | about 1 s | - | - |
| fault trim_sides_swapped (macro at tt) | 1 | 157 s | 2.6 | 4 |
| the drawn blocks' configurations (DRC, LVS, extraction, a row each) | 4 | 30 to 40 s | about 2 | 8 |
| set-up, gm/ID tables, pytest (250 cases, 102 s) | | | about 2 | 5 |
| `.ci/run` in all | | 35.5 min | 203.7 (its own last line) | 130 |

Not met: 203.7 CPU-minutes against 130 (design review R28 stays open;
signoff/pending, ci_cpu). The same benches on this machine's previous boot (commit
842e2c9, the same flip, memory and decision code; trim_step then bracketed the
tdc pairs at 1/24, not 1/96) took 110.8 CPU-minutes in all, flip 50 and trim_step 25 (and the fresh-clone `.ci/run` of d6e1820, on the boot of 2026-12-26, 111.5 with the same report): a flip seed cost 30 CPU-seconds there on average and 65
here, with the same figures (the rows' flip-code ranges and offset/noise), so this machine's
single-thread speed halved between the two boots (no steal time is counted
here). Even at that speed flip was over its 40. Where the CPU goes, from the
flip bench's own per-step seconds (tt, seed 1, 57 s): the saddle's operating
point and .noise 12.2 s, the DC zero 7.6 s, the firing decks' set-up 7.5 s,
the offsets' 9 transients 11.1 s, the DC prediction 4.3 s, the flip searches'
7 transients 14.8 s (both latches). The next cuts are the fixed costs (each ngspice process
loads the extracted netlist and finds its operating point again) and a flip
search that starts at the predicted code and walks (two transients where the
prediction is right).

## Where things are
- `cells/` the blocks and the top; `benches/` plain ngspice decks;
  `tools/meas/` post scripts of the plain decks; `tools/latchsim.py`,
  `tools/flip.py`, `tools/trim_step.py`, `tools/decision.py` the command benches
  (latch-level searches); `tools/gmid.py` gm/ID and delay tables from ngspice
  sweeps (`tools/tables/`, generated, with their generator); `tools/size.py`
  the latch sizes from the tables and the budgets (held to the netlists by
  `tests/test_size.py`).
- `signoff/aurbit.toml` the sign-off configuration (it includes the locked
  limits `signoff/aurbit.limits.toml` and adds the project's own rows);
  `signoff/pending` every row, block and planted fault not met or not built.
- `layout/core.py` the gdstk script of the drawn blocks and the core's placement,
  `layout/rules.py` the project's own LU.b and wide-line spacing measurement,
  `layout/png.py` the layout picture; `signoff/capture_ddr.toml`,
  `signoff/latch_nand.toml`, `signoff/latch_nor.toml`, `signoff/trim_bank.toml`
  the drawn blocks' kind-analog configurations (DRC, LVS, extraction, one row);
  `tools/reduce.py` merges the bank's parallel units in its extraction;
  `tools/probes.py` and `tools/deckrun.py` find a schematic device's current in
  an extraction.
- `signoff/crossings.toml`, `tools/crossings.py` (`make crossings`, outside CI)
  and its results in `docs/crossings.md` (generated).
- Records made once or outside CI, each generated with its generator:
  `docs/settling.md` (`make settle`: `signoff/settle.toml`, `tools/settle.py`),
  `docs/bias_state.md` (`make biasstate`: `signoff/dev_biasstate.toml`,
  `tools/biasstate.py`), `docs/search-comparison.md` (`tools/compare_search.py`:
  the balance search before and after design review R34).
- `tests/` pytest for every measurement script; `tests/faults/` planted bugs.
- `notes/` each design failure met, with its cause and fix.
- `docs/review.md` the review table; `docs/design_review.rst` the second
  review's cases.
