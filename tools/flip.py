"""Command bench flip: flip code of each latch, one mismatch sample per run.

For each latch: a DC prediction (the DC injection that holds X = Y, from .op
with X and Y joined, at codes -128, 0, 127 and then by regula falsi on codes
until its sign change lies between adjacent codes; the linear zero there),
then firing transients from the prediction outwards (gallop, then
bisect; tools/latchsim.py). Prints nand_flip_code_dc, nand_flip_code (the
lower code k of the adjacent pair whose decisions differ; -129 if every code
gives 1, 127 if every code gives 0), nand_flip_transients, and the same for nor.
An undecided firing or a failed simulation exits non-zero.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import latchsim as L  # noqa: E402


def run():
    env = L.signoff_env()
    L.log("flip: corner %s seed %s" % (env["corner"], env["seed"]))
    for latch in ("nand", "nor"):
        pred, table = L.predict_flip(latch, env)
        for c, i in sorted(table.items()):
            L.log("%s DC injection at code %d: %.4e A" % (latch, c, i))
        sim = L.Latch(latch, env)
        try:
            k, n, seen = L.flip_code(lambda c: sim.decide(c, 0.0), pred)
        finally:
            sim.close()
        L.log("%s decisions: %s" % (latch, " ".join("%d:%d" % kv for kv in sorted(seen.items()))))
        print("%s_flip_code_dc = %.2f" % (latch, pred))
        print("%s_flip_code = %d" % (latch, k))
        print("%s_flip_transients = %d" % (latch, n), flush=True)


if __name__ == "__main__":
    L.main_wrapper(run)
