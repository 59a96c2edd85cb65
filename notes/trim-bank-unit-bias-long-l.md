# Trim bank: a long device on VBN carries far more than its W/L share

What failed: a first unit bias for the trim bank took a unit current of about
14 nA (architecture, Budgets: 128 units, about 1.8 uA at full scale) from one
NMOS on VBN of W/L 1u/16u, expecting about 1/16 of the 0.30 uA that the bias
reference's 1u/1u load carries. ngspice .op at tt (bias block and a bank with
its 64-unit group on) gave 73 nA through it: 4x its share.

Cause: the kit's L = 1u devices sit in the short-channel region that the bias
reference was tuned on (its own comment gives 15 % DIBL over VDS); a 16u device
has a higher effective threshold in that region but not in proportion, so a
copy by W/L alone between L = 1u and L = 16u is no ratio at all, and it will
move with the corner.

Fix for the first version: five 1u/16u in series on VBN, 13 nA at tt (.op).
This is not the bank's final unit bias: Trim rule 5 (R17, R25) asks for a unit
current whose ratio to the tail follows sigma / I_tail over the corners, and
rule 2 for units that copy their bias through identical devices, which the
series stack does for the PMOS units (the diode and the units are the same
1u/5u device). The corner slope of the stack is not measured yet.

## Second version: the slope measured and used (trim-bank branch)

**What failed.**
- The five-device stack, measured over the corners in the latchsim test circuit,
  gave a unit current of 16.4, 18.5 and 12.3 nA (tt, slow_cold, fast_hot).
- The new latches' sigma went 64, 51 and 76 nA over the same corners.
- The quick DC estimate of step/sigma therefore came out at 0.256 / 0.358 / 0.162
  (NAND) and 0.308 / 0.431 / 0.295 (NOR). The step was too large when cold and
  too small when hot.

**Trial in the other direction.**
- A 1u/1u copy of VBN sinking from a 16-unit PMOS diode (an exact ratio of the
  NAND tail) went the other way: 0.254 / 0.174 / 0.329.
- VBN comes from the bias reference, whose current itself moves 0.56x and 1.52x
  over the corners.

**Cause.** Channel length sets the slope. The pocket implants lower the
threshold of long devices, and these devices run in weak inversion.

**Measurement.** Plain .op, NMOS on each corner's VBN (0.248, 0.316 and 0.171 V),
with the drain at the unit-bias node's voltage:

| W/L     | tt     | slow_cold / tt | fast_hot / tt |
|---------|--------|----------------|---------------|
| 1u/1u   | 404 nA | 0.56           | 1.52          |
| 1u/2u   | 308 nA | 0.73           | 1.27          |
| 1u/4u   | 202 nA | 0.88           | 1.11          |
| 1u/8u   | 125 nA | 1.01           | 1.00          |
| 1u/16u  | 74 nA  | 1.13           | 0.92          |

The latches' sigma moves about 0.78x (slow_cold) and 1.18x (fast_hot).

**Fix.**
- The unit bias is one 1u/3u NMOS on VBN, which has that slope. It sinks about
  0.25 uA from a PMOS diode of 16 units, so each unit carries about 15.4 nA at tt.
- Because the diode is made of the units' own device, every unit is an exact copy
  (Trim rule 2).
- DC estimate after the fix: step/sigma 0.241 / 0.240 / 0.246 (NAND) and
  0.291 / 0.306 / 0.308 (NOR).
- The NOR's mirror gain is about 1.17 (next note), so its step sits higher.
