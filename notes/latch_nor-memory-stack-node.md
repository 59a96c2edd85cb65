# latch_nor drawn: a bit remembered the last one through the D chain's stack node

**What failed.** The memory bench (design review, R19) on the macro with the
drawn core (`signoff sim signoff/extracted.toml memory --corner slow_cold`,
2026-12-25; that configuration is now signoff/aurbit.toml itself): latch_nor 0.0618 sigma against 0.05; the second firing's balance
was 0.29 nA after a first firing forced to 0 and 3.21 nA after one forced to 1
(sigma 47.2 nA, code -1). On the schematic the same bench gave 0.0144.
latch_nand, which got the same fix earlier (notes/latch_nand-memory-d1p.md),
gave 0.0141 in the same run.

**Cause.** The bench's deck run by hand (slow_cold, code -1, balance injection
1.75 nA, every node of the latch saved), after a forced 0 against a forced 1,
50 ps before the second edge:

    dn1  0.0905 / -0.2512 V    en1  -0.2512 / 0.0905 V   (the first inverter's
                                                           stack node and its dummy's)
    px, py  -0.2 / +0.2 mV     GA +0.9 mV, GB -1.0 mV     VBP, VC, VBN < 0.01 mV

The first output inverter had two 0.15u/0.13u NMOS in series (gate X); their
middle node dn1 floats whenever X is low, and X's fall at the reset after a 1
kicks it 0.34 V below VSS through the two gates, where it stays for the whole
reset. At the next firing X rises towards the saddle and the stack's devices
draw a different charge from X after a 1 than after a 0. Magic's extraction
gives the stack node 0.020 um2 of diffusion where the schematic gives each
device 0.051 um2 a side, one difference between the two; dn1 was not probed on
the schematic.
The gate lines move the other way (a forced 1 leaves GA up, GB down: the next
bit favoured towards 1), and px/py are a smaller share.

Trials, each with tools/memory.py on a copy of the extracted netlist (latch_nor
only, slow_cold): the stack node reset to VSS while CK is high (two 0.15u
NMOS, as latch_nand's XMD1R) 0.0238; that and an NMOS joining px and py in
reset 0.0143; px/py joined alone 0.0428; one NMOS 0.15u/0.26u in place of the
stack (no middle node) 0.0143.

**Fix.** The last: XMD1N and its dummy XME1N are one 0.15u/0.26u NMOS each. No
node is left floating, and no device is added. Its trip point is lower than
the stack's (ngspice .dc of the inverter, tt / slow_cold / fast_hot: 0.60 /
0.52 / 0.70 V against 0.66 / 0.58 / 0.75 V), still 0.23 / 0.09 / 0.38 V above
the saddle (0.38 / 0.43 / 0.32 V, trim_step's saddle .op on the extracted
latch). In the layout the two gates became one 0.26 um gate on the -21 line;
latch_nor's configuration is DRC and LVS clean after it (`signoff run
signoff/latch_nor.toml`).
