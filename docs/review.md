# Design review table

The project's own table of the findings of the plan's review (Design review of
the Aurbit plan, findings R1 to R15) that the first-cut circuit touches: the
test or run that shows each closed, and its result. Figures are schematic runs
of `signoff sim signoff/aurbit.toml BENCH --corner C` or of CI's `signoff run`
unless a row says otherwise. "Open" rows stay in signoff/pending.

| finding | test or run | result | state |
|---|---|---|---|
FILL
