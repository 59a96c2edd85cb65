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
configuration. CI's macro benches simulate capture_ddr's extraction and the other
blocks as schematics (junction areas, estimated wire loads); the macro on the
whole extracted core runs outside CI (signoff/extracted.toml) and still misses
rows that the schematic meets (signoff/pending, key extracted). The Python
model and the test-mode logic are not built.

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

Every figure below comes from `.ci/run` on a fresh clone of commit 51d2643 with
an empty HOME (2026-12-24, 34 minutes on 8 cores: signoff's spec checks 1680 s,
the fault 185 s; verdict SIGNOFF OPEN for aurbit, SIGNOFF PASS for capture_ddr,
latch_nand, latch_nor and trim_bank). In the macro's benches capture_ddr is
simulated as its extraction and every other block as its schematic
(hand-written netlists with junction areas and estimated wire loads), so every
figure of the two tables is labelled schematic; the drawn blocks' own rows are
extracted (Layout, below), and the macro on the whole extracted core is outside
CI (signoff/pending, key extracted). Later commits change only documents.
Nothing here comes from a model: the model is not built. Corners: tt (1.2 V,
27 C), slow_cold (ss, 1.08 V, -20 C), fast_hot (ff, 1.32 V, 85 C).

| row (specification) | limit | figure | corners | bench | state |
|---|---|---|---|---|---|
| function_typical: bits per 10 MHz period | 2 | 2 | tt | macro | met |
| function_corners | 2 | 2, 2, 2 | tt, slow_cold, fast_hot | macro | met |
| bias_startup: I(2 us after EN) / I(settled) | 0.9 to 1.1 | 1.0044, 1.0155, 1.0013 | tt, slow_cold, fast_hot | startup | met |
| flip_nand: flip code, 30 seeds | -128 to 126 | -52..31, -48..32, -61..31 | tt, slow_cold, fast_hot | flip | met |
| flip_nor: flip code, 30 seeds | -128 to 126 | -24..16, -19..12, -36..23 | tt, slow_cold, fast_hot | flip | met |
| step_nand: step / noise sigma | 0.2 to 0.35 | 0.270, 0.270, 0.286 | tt, slow_cold, fast_hot | trim_step | met |
| step_nor: step / noise sigma | 0.2 to 0.35 | 0.276, 0.268, 0.323 | tt, slow_cold, fast_hot | trim_step | met |
| monotonic_nand: DNL minimum | >= -1 LSB | -0.26, -0.62, -0.18 | tt, slow_cold, fast_hot | trim_step | met |
| monotonic_nor: DNL minimum | >= -1 LSB | -0.07, -0.12, -0.08 | tt, slow_cold, fast_hot | trim_step | met |
| decision_time | <= 4 ns | 3.44 (worse latch and code of the flip pair, each half a step past its balance, 10 ps step) | slow_cold | decision | met |
| power at 10 MHz | <= 16 uW | 11.04 | tt | power | met |
| standby, EN low | <= 50 nA | 12.5 | fast_hot | standby | met |
| bias \|P(1) - 0.5\| | <= 0.08 | - | | model | not built, pending |
| model_agreement | <= 1 LSB | - | tt | model | not built, pending |
| entropy, no_repetition_alarm (stretch) | 0.995 bit/bit, 0 alarms | - | | model | not built |
| logic_bench, logic_bench_ran, logic_reset, logic_cosim | | - | | logic_sim, cosim | not built, pending |
| flow_violations, slack_slow, slack_fast, flow_derate | | - | | logic_flow | not built, pending |

The project's own rows (review findings kept as rows):

| row | limit | figure | corners | bench | state |
|---|---|---|---|---|---|
| offset_noise_nand (R21): offset/noise, 30 seeds | <= 8 | 4.74, 4.40, 5.33 | tt, slow_cold, fast_hot | flip | met |
| offset_noise_nor (R21) | <= 8 | 3.07, 1.91, 4.96 | tt, slow_cold, fast_hot | flip | met |
| tdc_nand (R16, R24): transient-to-DC step, worst of -65/-64, -1/0, 63/64 | 0.9 to 1.1 | 0.69, 0.34, 1.06 (the -1/0 pair) | tt, slow_cold, fast_hot | trim_step | missed, pending |
| tdc_nor (R16, R24) | 0.9 to 1.1 | 1.16, 0.83, 1.27 | tt, slow_cold, fast_hot | trim_step | missed, pending |
| local_step_nand (R18): largest local step / mean | <= 1.2 | 1.05, 1.04, 1.07 | tt, slow_cold, fast_hot | trim_step | met |
| local_step_nor (R18) | <= 1.2 | 1.11, 1.22, 1.09 | tt, slow_cold, fast_hot | trim_step | missed at slow_cold, pending |
| memory_nand (R19): balance after a 0 and after a 1 | <= 0.05 sigma | 0.0044, 0.0045 | tt, slow_cold | memory | met |
| memory_nor (R19) | <= 0.05 sigma | 0.0046, 0.0144 | tt, slow_cold | memory | met |
| capture_bits (capture flop, known pattern) | 22 of 22 | 22, 22, 22 | tt, slow_cold, fast_hot | capture_block | met |
| bit_runts (R2) | 0 | 0, 0, 0 | tt, slow_cold, fast_hot | capture_block | met |
| bias_settled_range (second review case 4) | 0.15 to 0.6 uA | 0.295, 0.176, 0.432 | tt, slow_cold, fast_hot | startup | met |
| reset_current (R1, R22: current through the outputs' reset devices in reset, full scale) | <= 1000 nA | 3.1 | tt | power | met |
| reset_rails (R1) | <= 10 mV | 0.0075 | tt | power | met |
| rest_nand (R5) | <= 1.5 ns | 4.91 | tt | power | missed, pending |
| rest_nor (R5) | <= 1.5 ns | 4.36 | tt | power | missed, pending |
| power_reltol (R5) | <= 1 % | 0.108 | tt | power | met |
| vvdd_droop (header) | <= 30 mV | 20.9, 19.4, 22.6 | tt, slow_cold, fast_hot | header | met |

Other figures (schematic): trim_step per corner (tt / slow_cold / fast_hot,
`signoff sim` on 52a6e81's design, the same figures CI printed): one unit 15.2 /
12.5 / 17.4 nA; noise sigma in injection units 66.1 / 52.7 / 78.1 nA (NAND) and
61.8 / 46.7 / 72.8 nA (NOR); I_unit / I_tail over its tt value 1 / 1.24 / 0.86
(NAND) and 1 / 1.34 / 0.84 (NOR) against sigma / I_tail 1 / 1.21 / 0.89 and 1 /
1.23 / 0.86 (R17, R25); trim settling after a full-scale step, to 1 % of one
unit, 21.5 / 24.4 / 6.9 us (NAND) and 16.6 / 18.3 / 6.7 us (NOR). Wake-up to the
first correct bit after 10 us of standby: cycle 1, 1, 1 (startup, 20.13 / 20.16 /
20.06 ns after EN; CI run of 51d2643). Sizing: `python3 tools/size.py`.

![macro bench waveforms at tt](docs/macro_waves.png)

![flip codes of 30 seeds a corner](docs/flip_codes.png)

Made by `make plots` (tools/plots.py) from the run folder of the fresh-clone
run of f166470; schematic.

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
slow_cold and fast_hot), which CI runs.

| block | size | area | extracted wiring | plan | row on the block alone (extracted) |
|---|---|---|---|---|---|
| capture_ddr | 21.75 x 7.55 um | 164.21 um2 | 46.48 fF | two rows, Metal2 channel | capture_alone_bits 22 of 22 |
| latch_nand | 16.50 x 8.84 um | 145.9 um2 | 19.65 fF (X 1.971, Y 1.974) | memory-cell style, mirror halves, X/Y twisted at the axis; tails one 7u finger each on their side below | latch_alone_decisions 12 of 12 |
| latch_nor | 14.00 x 11.73 um | 164.15 um2 | 17.71 fF (X 1.915, Y 1.914) | as latch_nand; tails 4 fingers of 3u/1u a side | lnor_alone_decisions 12 of 12 |
| trim_bank (twice) | 156.82 x 77.60 um | 12169 um2 | 2809 fF (mostly the static gate lines; GA, GB 3.4 fF) | 22 x 16 unit array with a dummy ring, groups common-centroid about the centre (the script asserts each group's centroid), A and B mirrored; switch strip and MIM capacitors below | bank_alone_weights 9.2 / 7.9 / 21.8 % (limit 30 %) |
| core (placed) | 156.82 x 172.93 um | 27118 um2 | not extracted as a whole | | |

Figures: `signoff run signoff/BLOCK.toml` in the fresh-clone CI run of 51d2643
(extracted); areas are signoff's CELL.area_um2 and the core's bounding box from
`make gds`; the X/Y wiring split from `signoff extract` of the same drawings. DRC clean, LVS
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
centre devices and B7's switch group (notes/layout-*.md).

The macro on the drawn core. `signoff/extracted.toml` adds the extracted
latch_nand, latch_nor and trim_bank (the bank's parallel units merged back into
m = N devices by `tools/reduce.py`, `make pex`: Magic's 426 devices simulate
about five times slower than 97) to every bench of signoff/aurbit.toml. A
fresh-clone `make check` of commit 7599234 ran it in CI (latch_nand's first
drawing): flip, offset/noise (at most 4.53), power 11.34 uW, standby 12.5 nA,
function, capture and reset rows met; the start-up at slow_cold (the bank's VC
lifted by vu at power-up, notes/layout-trim_bank-vc-coupling.md), trim_step's
settle transient at slow_cold (fixed since), decision_time 4.07 ns (3.76 ns with
latch_nand's second drawing), memory and power_reltol missed. Those rows stay
judged on the schematic in CI until the extracted macro meets them
(signoff/pending, key extracted). Two bench changes came from these runs: the
latch firings' largest step is 0.2 ns (0.5 ns put the extracted latch_nor three
codes off, notes/latchbench-step-extracted.md), and the decision bench times
each flip-pair code half a step past its own balance
(notes/decision-half-step.md).

## Commands

    make          # simulates the whole macro at typical (macro bench) and prints its figures
    make gds      # draws the core's drawn blocks into build/gds/ (layout/core.py)
    make pex      # trim_bank's extraction with its parallel units merged, for signoff/extracted.toml
    make crossings  # each block's shortest bench at the crossing corners, into docs/crossings.md (outside CI)
    make check    # the test command: GDS drawn, gm/ID tables rebuilt and compared, sizes, pytest,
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

## Bench wall times (8 cores)

Fresh-clone `.ci/run` of 51d2643: 34 minutes in all, over the architecture's aim
of 30 (R27, open): signoff's spec checks of aurbit 1680 s, its fault 185 s, the
four drawn blocks' configurations (DRC, LVS, extraction, a row at three corners)
20 to 36 s each, pytest about 75 s. Per-bench times were not logged in that run.
Lone runs at one corner while working: trim_step 9 to 12 min wall and about 13
CPU-min a corner, memory about 1.5 min, decision about 2.5 min at slow_cold,
startup about 2 to 3 min a corner, power about 7.5 min, flip 40 to 66 CPU-s a
seed (about 13 transients a latch, against the budget's two), macro about 4
min. The latch firings' largest step went from 0.5 to 0.2 ns in this run (1 to 2
s a firing against about 1 s). On the extracted core (signoff/extracted.toml)
trim_step's DC shape took 332 s for the NOR at tt with the bank merged (719 s
with Magic's 426 bank devices). flip and trim_step are over their CPU budgets.
The table below is the first cut's, kept for comparison:

From a `signoff run` of the first cut on this 8-core machine (the run
before the fresh-clone check, same benches; the trim_step row and the whole
run's fresh-clone figure are from the fresh-clone run of 4207578), every bench sharing the cores with
the others (signoff runs about eight simulations at once), so a lone run is
faster:

| bench | runs | wall time of one run | CPU in all |
|---|---|---|---|
| macro | 3 corners | about 2.1 min | 6.5 min |
| startup | 3 corners | 1.4 to 1.9 min | 4.8 min |
| flip | 30 seeds x 3 corners | median 43 s, worst 72 s | 64 min |
| trim_step | 3 corners | 6.2, 8.6, 6.7 min (tt, slow_cold, fast_hot; fresh-clone run of 4207578, DC shape at all 256 codes) | 35 min (two latches in parallel) |
| decision | slow_cold | 1.4 min | 1.4 min |
| power | tt | 8.7 min (half of it the reltol 1e-6 case) | 8.7 min |
| standby | fast_hot | 2.2 min | 2.2 min |
| capture_block | 3 corners | about 2.1 min | 6.3 min |
| header | 3 corners | under 1 s | - |
| signoff/capture_ddr.toml (DRC, LVS, extraction, capture_alone at 3 corners) | 1 | about 20 s (fresh-clone run of 7e63c15) | under 1 min |
| fault trim_sides_swapped (macro at tt) | 1 | 2.5 min | 2.5 min |
| whole `signoff run` | | 20.5 min (fresh-clone `make check` of 7e63c15: spec 1328 s and faults 138 s, 26 min in all with the capture_ddr configuration; earlier fresh-clone `make check` of 4207578: spec 990 s and faults 100 s, 19 min in all) | 106 min (before the 256-code DC shape) |

`make check` adds the gm/ID table rebuild and comparison (about 25 s) and pytest
(about 25 s).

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
  and its results in `docs/crossings.md`.
- `tests/` pytest for every measurement script; `tests/faults/` planted bugs.
- `notes/` each design failure met, with its cause and fix.
- `docs/review.md` the review table; `docs/design_review.rst` the second
  review's cases.
