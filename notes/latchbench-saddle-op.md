# latch benches: .nodeset alone does not hold the saddle at large codes

What failed: .op with CK in the firing state and .nodeset v(x)=v(y) landed on
the saddle near code 0 but on a resolved state at code -128 (V(X) 1.2 V,
V(Y) 0 V), so a DC shape over 256 codes could not be taken that way.

Cause: far from balance the saddle sits where the Newton start from the
nodeset does not converge to it; the resolved states are the stable solutions.

Fix: the DC deck joins the two injection nodes through a 0 V source (and a
1 mohm resistor); the current through it is half the DC injection that holds
X = Y at that code (one .op a code, no unstable point to find). For .noise the
join is opened (1e15 ohm), the code's DC injection is applied, and .op starts
from .nodeset at the joined voltage, so it starts on the exact saddle.
