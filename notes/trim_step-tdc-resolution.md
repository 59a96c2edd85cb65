# trim_step: tdc_nand at slow_cold read 0.882 with the secant search's bracket

**What failed.** The first CI run with the secant balance search (design
review R34; fresh clone of 842e2c9) put tdc_nand at 0.8819 at slow_cold, the
63/64 pair, against the row's 0.9: a row that was met (0.900 in the sign-off
run of 76872d6, 0.9033 with the old search on the mended bank, run beside it
for docs/search-comparison.md) read as missed.

**Cause.** The search's resolution, not the circuit. A one-step pair's ratio is
(B(63) - B(64)) / (S(63) - S(64)), a difference of two balances about 13.5 nA
apart over a DC step of 14.90 nA. Each balance is accepted when two final
decisions TOL_LSB of the step apart differ, so it lies within half a bracket of
the true one, and the pair's ratio within one bracket: +-1/24, +-0.042, with the
tolerance both searches used (the old search: 1.23 nA brackets, +-0.08). The two
runs' balances agree within their brackets (63: -933.57 and -933.49 nA; 64:
-947.06 and -946.63 nA); the ratio moved by 0.021.

**Run.** Decisions of latch_nand at codes 63 and 64 (slow_cold, the CI run's
netlists, one warm latchsim deck), injections 0.15 nA apart (1/100 of a step)
around both searches' balances:
- reltol 1e-6 (trim_step's): 63 changes from 0 to 1 between -933.35 and
  -933.20 nA, 64 between -947.00 and -946.85 nA, each monotonic over +-0.9 nA:
  ratio 13.65 / 14.90 = 0.916 +-0.01.
- reltol 1e-7: 63 between -932.60 and -932.50, 64 between -946.25 and -946.10:
  ratio 0.914. Both balances move 0.7 nA with the reltol, the pair's
  difference by 0.03 nA.

So the row is met at slow_cold with about 0.015 to spare, and a bracket of 1/24
cannot show it.

**Fix.** trim_step brackets the codes of the tdc pairs (-65/-64, -1/0, 63/64)
to TDC_TOL_LSB = 1/96 of a step (-1 and 0: of the DC step), +-0.01 on the
ratio; the other anchors keep 1/24 (local_step's one-step carries have 0.07 to
spare or more, the DNL and step rows far more). Cost: about two more firings
at each of six codes a latch and corner. The printed <l>_tdc_bal_tol_na gives
the bracket. The row's margin stays small (0.9 at slow_cold is the NAND's
weakest pair): it is the circuit's, not the search's.
