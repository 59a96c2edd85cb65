# Aurbit: metastability entropy source for IHP SG13G2

Aurbit is an analog macro on IHP SG13G2 (1.2 V sg13_lv MOS only) that gives a
battery-management PMIC raw random bits for authenticating its battery pack. A
NAND SR latch fired into metastability on the rising clock edge and a NOR SR
latch fired on the falling edge give two raw bits per period of a 10 MHz clock
(20 Mb/s). Each latch has a signed 8-bit trim of binary-weighted unit sinks on
its tail node, biased from an all-MOS self-biased reference at a fixed
inversion level; a dual-edge TSPC capture flop with a hold-stage multiplexer
delivers QR, QF and the double-rate stream BIT; a PMOS header with an enable
pin switches the macro's supply, and isolation cells hold the outputs at 0 while
it is off. This is the first cut: every block is a hand-written transistor
netlist; all but one are simulated as schematics (junction areas, estimated wire
loads). The capture flop capture_ddr is drawn (layout/core.py, gdstk on the
kit's layers) and every bench simulates its extracted netlist. The revised trim
of the architecture (a trim bank of static unit sources mirrored onto each
output) is not on main yet, and the Python model and the test-mode logic are
not built.

## Block diagram

```
 VDD ─► header ─► VVDD (switched by EN) ── powers every block below but iso
 EN  ─┘
                    bias (self-biased, fixed inversion level) ─ VBN VBP ─┐
 CLK ─► clkbuf ─ CKL ───────────────────────────────────────────────┐    │
              └─ CKC ─────────────────────────────┐                 ▼    ▼
 TRIM_NAND[7:0] ─► trim_decode ─ AN BN ─► latch_nand (rise) ─ DR ─┐ capture_ddr ─ qr qf bit ─► iso (VDD, EN) ─► QR QF BIT
 TRIM_NOR[7:0]  ─► trim_decode ─ AR BR ─► latch_nor  (fall) ─ DF ─┘
 aurbit_test (not built yet; SO and ALARM are tied low at iso's inputs) ─► SO ALARM
```

Blocks, one hand-written SPICE subcircuit a file in `cells/`, with the reasons
for the sizes beside the devices: `header`, `bias`, `clkbuf`, `trim_decode`,
`latch_nand`, `latch_nor`, `capture_ddr`, `iso`; `cells/aurbit.spice` wires them
(ports: CLK EN TRIM_NAND7..0 TRIM_NOR7..0 QR QF BIT SO ALARM VDD VSS).

## Results

The power, reset_current, rest and power_reltol figures below come from `make check` on a
fresh clone of commit 7e63c15 with an empty HOME (2026-12-24, 26 minutes on 8 cores,
verdict SIGNOFF OPEN for aurbit and SIGNOFF PASS for capture_ddr), in which capture_ddr
is simulated as its extraction and every other block as its schematic; that run gave
every other figure of the tables unchanged to the digits shown. The rest are from a
schematic simulation (hand-written netlists with junction areas and estimated wire
loads) made by
`make check` on a fresh clone of commit 4207578 with an empty HOME (`bash .ci/run`,
2026-12-24, 19 minutes on 8 cores, verdict SIGNOFF OPEN), whose design and
benches are this commit's. That run has the trim_step bench's DC shape at all
256 codes and the 1 ohm join of notes/latchbench-join-conditioning.md; the
earlier fresh-clone run of 3299ed9 printed the same figures but for
monotonic_nand at slow_cold (-0.07 then, from a shape sampled at every 8th
code). Nothing here comes from a model: the model is not built. Corners: tt
(1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C), fast_hot (ff, 1.32 V, 85 C).

| row (specification) | limit | figure | corners | bench (run) | state |
|---|---|---|---|---|---|
| function_typical: bits per 10 MHz period | 2 | 2 | tt | macro | met |
| function_corners | 2 | 2, 2, 2 | tt, slow_cold, fast_hot | macro | met |
| bias_startup: I(2 us after EN) / I(settled) | 0.9 to 1.1 | 1.0044, 1.0155, 1.0013 | tt, slow_cold, fast_hot | startup | met |
| flip_nand: flip code, 30 seeds | -128 to 126 | -23..40, -79..116, -16..23 | tt, slow_cold, fast_hot | flip | met |
| flip_nor: flip code, 30 seeds | -128 to 126 | -20..23, -20..24, -17..17 | tt, slow_cold, fast_hot | flip | met |
| step_nand: step / noise sigma | 0.2 to 0.35 | 0.73, 0.18, 1.30 | tt, slow_cold, fast_hot | trim_step | missed, pending |
| step_nor: step / noise sigma | 0.2 to 0.35 | 1.37, 0.53, 2.56 | tt, slow_cold, fast_hot | trim_step | missed, pending |
| monotonic_nand: DNL minimum | >= -1 LSB | -0.09, -0.08, -0.19 | tt, slow_cold, fast_hot | trim_step | met on the schematic |
| monotonic_nor: DNL minimum | >= -1 LSB | -0.09, -0.27, -0.12 | tt, slow_cold, fast_hot | trim_step | met on the schematic |
| decision_time | <= 4 ns | 2.92 (NAND; NOR 2.70) | slow_cold | decision | met |
| power at 10 MHz | <= 16 uW | 3.77 | tt | power | met (capture_ddr extracted) |
| standby, EN low | <= 50 nA | 12.5 | fast_hot | standby | met |
| bias \|P(1) - 0.5\| | <= 0.08 | - | | model | not built, pending |
| model_agreement | <= 1 LSB | - | tt | model | not built, pending |
| entropy, no_repetition_alarm (stretch) | 0.995 bit/bit, 0 alarms | - | | model | not built |
| logic_bench, logic_bench_ran, logic_reset, logic_cosim | | - | | logic_sim, cosim | not built, pending |
| flow_violations, slack_slow, slack_fast, flow_derate | | - | | logic_flow | not built, pending |

The project's own rows (review findings kept as rows):

| row | limit | figure | corners | bench | state |
|---|---|---|---|---|---|
| capture_bits (capture flop, known pattern) | 22 of 22 | 22, 22, 22 | tt, slow_cold, fast_hot | capture_block | met |
| bit_runts (R2) | 0 | 0, 0, 0 | tt, slow_cold, fast_hot | capture_block | met |
| bias_settled_range (second review case 4) | 0.15 to 0.6 uA | 0.295, 0.176, 0.432 | tt, slow_cold, fast_hot | startup | met |
| reset_current (R1, second review case 2) | <= 1000 nA | 742.7 (the bias reference's own) | tt | power | met |
| reset_rails (R1) | <= 10 mV | 0.009 | tt | power | met |
| rest_nand (R5) | <= 1.5 ns | 5.56 (2.12 before capture_ddr was drawn) | tt | power | missed, pending |
| rest_nor (R5) | <= 1.5 ns | 8.45 | tt | power | missed, pending |
| power_reltol (R5) | <= 1 % | 0.105 | tt | power | met |
| vvdd_droop (header) | <= 30 mV | 22.6 (worst) | tt, slow_cold, fast_hot | header | met |

Other figures of the same runs: wake-up to the first correct bit, cycle 1, 2, 1
(20, 120, 20 ns after EN) at tt, slow_cold, fast_hot (startup); noise sigma in
injection units 53 / 35 nA (NAND / NOR, tt; trim_step); one trim step 39 / 47 nA
at tt and 7.9 / 13.6 nA at slow_cold; bias reference 0.295 uA in its 1u/1u unit
load at tt (startup bench, settled run); reset-phase supply current of the
macro 744 nA at tt (power bench), nearly all of it the bias block (0.74 uA in
that block's own .op at tt, a hand run while it was designed, schematic). Sizing: `python3 tools/size.py`.

![macro bench waveforms at tt](docs/macro_waves.png)

![flip codes of 30 seeds a corner](docs/flip_codes.png)

Made by `make plots` (tools/plots.py) from the run folder of the fresh-clone
run of f166470; schematic.

## Layout

![capture_ddr as drawn](docs/capture_ddr_layout.png)

| block | area | DRC | LVS | extracted wiring | row on the block alone |
|---|---|---|---|---|---|
| capture_ddr | 164.21 um2 | clean (kit KLayout deck) | match, 35 devices, 8 ports | 46.48 fF | capture_alone_bits 22 of 22 at tt, slow_cold, fast_hot |

From `signoff run signoff/capture_ddr.toml` (kind analog) in the CI run of
commit 7e63c15 described under Results (fresh clone, `make check`); extracted. Clock-to-Q of the drawn flop alone
(bench capture_ddr_alone, extracted, a run while it was drawn): 0.48 / 0.43 ns
(QR / QF) at tt, 0.81 / 0.72 ns at slow_cold, 0.32 / 0.30 ns at fast_hot,
against 0.14 / 0.15 ns of the schematic at tt: the 46 fF of wiring and the
larger junctions. `layout/rules.py` measures LU.b and the wide-line spacing
rules on the GDS (0 violations). The latches and their trim are not drawn yet,
so the area of the core is not reported.

## Commands

    make          # simulates the whole macro at typical (macro bench) and prints its figures
    make gds      # draws the core's drawn blocks into build/gds/ (layout/core.py)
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

From a `signoff run` of this design on this 8-core machine (the run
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
- `layout/core.py` the gdstk script of the drawn blocks (capture_ddr so far),
  `layout/rules.py` the project's own LU.b and wide-line spacing measurement,
  `layout/png.py` the layout picture; `signoff/capture_ddr.toml` the drawn
  flop's kind-analog configuration (DRC, LVS, extraction, one row).
- `tests/` pytest for every measurement script; `tests/faults/` planted bugs.
- `notes/` each design failure met, with its cause and fix.
- `docs/review.md` the review table; `docs/design_review.rst` the second
  review's cases.
