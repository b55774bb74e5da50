* A hand-written extracted netlist for tests/test_pex_merge.py: device A as three fingers that
* alternate drain and source (as Magic writes a multi-finger device), device B as one finger, a
* shorted dummy on the bulk net, a dummy whose bulk is elsewhere, and a wiring capacitor.
.subckt pair D S G VSS
X0 D G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 S G D VSS sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=2u l=0.5u pre_layout=0
X2 D G S VSS sg13_lv_nmos ad=5p pd=12u as=6p ps=14u w=2u l=0.5u pre_layout=0
X3 D S G VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X5 G G G VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
C0 D VSS 1.5f
.ends pair
