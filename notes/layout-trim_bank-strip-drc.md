# trim_bank layout: first DRC of the strip

Check: `signoff run signoff/trim_bank.toml --only drc,lvs`, the kit's KLayout deck.

**What failed.** Eight rules on the first GDS, all in the strip under the unit
array (the array itself was clean): pSD.j (pSD 0.30 from an NFET gate), pSD.d,
Act.b and Cnt.f at the NMOS row's lower edge; Gat.c (0.18 end cap) on the long
gates; V1.c1 (118 Metal1 stubs ending short of their Via1); M3.d (0.144 um2) on
two bus lines with no via but their Metal4 join.

**Cause.** The NMOS row centre was placed as in capture_ddr (0.85 um above the
tie row) but with a 1 um wide device (XMCA/XMDA, XMUBN) its gate came within
0.3 um of the tie row's pSD. bank_long drew a long gate only up to its pad's
edge, 0.07 um past a 1 um Activ. The strip's stubs took the channel's direction
with the wrong sign, so they ended below their vias. A bus line of one net
reached by nothing but its join was a 0.39 um stub.

**Fix.** NMOS row centre 0.66 um plus the row half-height above the VSS rail;
long gates run 0.18 um past Activ along their whole length; stub ends on the
channel side of the via; bus lines at least 0.8 um long. DRC then clean.
