# latch benches: the firings' 0.5 ns largest step, on an extracted latch

**What failed.** With latch_nor extracted (its second drawing, X and Y matched
within 0.003 fF) the macro's decision bench at slow_cold found the NOR's flip
pair at -4/-3, not -1/0 as on the schematic, and code -3 decided 1 on the
search's firings but 0 on the 10 ps timed firing. The pair looked like a
systematic offset of about 45 nA that the layout had added.

**Cause.** Numerical: the searches' firings ran with a largest step of 0.5 ns
(latchsim.TSTEP). Hand runs of the same extracted netlist at slow_cold,
codes -5 to 0 without injection (tools/latchsim.Latch.fire with tmax):

| largest step | decisions at -5 .. 0 | pair |
|---|---|---|
| 0.5 ns | 0 0 1 1 1 1 | -4/-3 |
| 0.2 ns | (-3..0) 0 0 0 1 | -1/0 |
| 0.1 ns | (-3..0) 0 0 0 1 | -1/0 |
| 0.05 ns | (-3..0) 0 0 0 1 | -1/0 |
| 0.01 ns | 0 0 0 0 0 1 | -1/0 |

The extraction's small coupling capacitors between X, Y and their neighbours
make the large-step integration decide early; on the schematic the same step
had been within a few nA.

**Fix.** TSTEP is 0.2 ns (1 to 2 s a firing at slow_cold against about 1 s),
and the retries after 'timestep too small' go finer (0.1, 0.05, 0.02 ns). The
decision bench's timed firings keep 10 ps.
