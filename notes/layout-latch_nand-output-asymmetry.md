# latch_nand layout: X and Y on tracks of different heights fired 0.4 ns late

Bench: benches/latch_nand_alone.sp, tt, extracted; hand runs with a capacitor
added on Y.

**What failed.** With X on one Metal2 track and Y on another two tracks higher
(the cross coupling needs the two to pass each other), X carried 3.91 fF of
wiring and Y 3.69 fF: X's track ran next to VC, VBN and pa, Y's next to VVDD.
D rose 2.54 ns after CK in the cycles where side A (X) must fall. With 0.22 fF
more on Y by hand the same firing took 0.22 ns less: the gap alone acts like a
large part of the 48-unit imbalance during the common-mode fall.

**Cause.** The surroundings of the two outputs differed with their tracks'
heights, although every device was a mirror image.

**Fix.** X and Y swap tracks on the axis (a twist): X on the lower track left of
the axis and the upper one right of it, Y the mirror image; X climbs on Metal1 on
the axis and Y crosses over it on Metal3. X 3.98 fF, Y 3.95 fF.
