* A small cell written for tests/test_probes.py: a mirror, one device with m=4
.subckt mir IN OUT VVDD VSS
XMD IN IN VSS VSS sg13_lv_nmos w=1u l=0.4u ng=1
XMO OUT IN VSS VSS sg13_lv_nmos w=2u l=0.4u ng=1
XMP OUT VSS VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1 m=4
XMQ IN VSS VVDD VVDD sg13_lv_pmos w=1u l=5u ng=1
.ends mir
