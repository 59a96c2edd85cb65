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
