* The cell of probes_schematic.spice as an extraction would give it (written for
* tests/test_probes.py): devices renumbered, XMO in two fingers, one turned round,
* XMP as four units, XMQ with its source and drain turned round.
.subckt mir IN OUT VVDD VSS
X0 IN IN VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.4u
X1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.4u
X2 VSS IN OUT VSS sg13_lv_nmos w=1u l=0.4u
X3 OUT VSS VVDD VVDD sg13_lv_pmos w=1u l=5u
X4 VVDD VSS OUT VVDD sg13_lv_pmos w=1u l=5u
X5 OUT VSS VVDD VVDD sg13_lv_pmos w=1u l=5u
X6 OUT VSS VVDD VVDD sg13_lv_pmos
+ w=1u l=5u
X7 VVDD VSS IN VVDD sg13_lv_pmos w=1u l=5u
.ends mir
