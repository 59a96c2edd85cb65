# iso: port names that differ only in case

**What failed.** The architecture's iso ports are `EN qr qf bit so alarm QR QF
BIT SO ALARM VDD VSS`. ngspice folds case, so `qr` and `QR` would be one node:
the subcircuit would short each input to its output.

**Fix.** cells/iso.spice keeps the architecture's port order and names the
VVDD-side inputs `qr_v qf_v bit_v so_v alarm_v`. A parent (cells/aurbit.spice)
must not name its VVDD nets and the macro pins qr/QR either: for example
qr, qf, bit, so, alarm inside, and QR_O ... or distinct names at the pins.
