* Test input of model/caps.py: a floating capacitor (plates pa, pb) of two 10 um units turned
* opposite ways, a feedback unit, and parasitics written both ways (extracted C lines and the
* schematic's cparasitic). Known answers with Ca = 1.5 fF/um2 and 40 aF/um of perimeter:
* a 10 um unit is 150 + 1.6 = 151.6 fF.
.subckt twoplates VGP OUTP pa pb VSS
XC1 pa pb cap_cmim w=10u l=10u
XC2 pb pa cap_cmim
+ w=10u l=10u
XCF VGP OUTP cap_cmim w=10u l=10u ; feedback unit
C1 pa VSS 2f
C2 pa VGP 1e-15
XB1 pb VSS cparasitic c=2.5f
C3 pa pb 0.5f
C4 VGP VGP 9f
.ends twoplates
