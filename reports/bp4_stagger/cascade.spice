* EVAS: cascade sized for bp4_stagger (section lengths are bench parameters)
.subckt section1 in zlp zbp zhp vcm ia1 ia2 ia3 ia4 ia5 ia6 ia7 ia8 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss
XE1 vcm in n1 ia1 ib1 vdd vss eccii_n
XE2 n1 x2 n2 ia2 ib2 vdd vss eccii_p
XE3 n2 x3 n3 ia3 ib3 vdd vss eccii_p
XE5 n2 x5 n1 ia5 ib5 vdd vss eccii_n
XE7 n3 x7 n1 ia7 ib7 vdd vss eccii_n
XE6 n2 x6 zbp ia6 ib6 vdd vss eccii_p
XR1 n1 vcm vss rppd w=2.000u l={s1_r1_l} b=0
XR2 x2 vcm vss rppd w=2.000u l={s1_r2_l} b=0
XR3 x3 vcm vss rppd w=2.000u l={s1_r3_l} b=0
XR5 x5 vcm vss rppd w=2.000u l={s1_r5_l} b=0
XR6 x6 vcm vss rppd w=2.000u l={s1_r6_l} b=0
XR7 x7 vcm vss rppd w=2.000u l={s1_r7_l} b=0
* integrator phase-lead: rppd in series with each C cancels the conveyors' excess delay
* (loop kb1 = E2+E5: lead RC1*C1 = 2 tau; loop kb0 = E2+E3+E7: RC1*C1 + RC2*C2 = 3 tau)
XRC1 n2 n2c vss rppd w=2.000u l={s1_rc1_l} b=0
XRC2 n3 n3c vss rppd w=2.000u l={s1_rc2_l} b=0
XC1 n2c vss cap_cmim w=45.000u l={s1_c1_l}
XC2 n3c vss cap_cmim w=45.000u l={s1_c2_l}
.ends section1

.subckt section2 in zlp zbp zhp vcm ia1 ia2 ia3 ia4 ia5 ia6 ia7 ia8 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss
XE1 vcm in n1 ia1 ib1 vdd vss eccii_n
XE2 n1 x2 n2 ia2 ib2 vdd vss eccii_p
XE3 n2 x3 n3 ia3 ib3 vdd vss eccii_p
XE5 n2 x5 n1 ia5 ib5 vdd vss eccii_n
XE7 n3 x7 n1 ia7 ib7 vdd vss eccii_n
XE6 n2 x6 zbp ia6 ib6 vdd vss eccii_p
XR1 n1 vcm vss rppd w=2.000u l={s2_r1_l} b=0
XR2 x2 vcm vss rppd w=2.000u l={s2_r2_l} b=0
XR3 x3 vcm vss rppd w=2.000u l={s2_r3_l} b=0
XR5 x5 vcm vss rppd w=2.000u l={s2_r5_l} b=0
XR6 x6 vcm vss rppd w=2.000u l={s2_r6_l} b=0
XR7 x7 vcm vss rppd w=2.000u l={s2_r7_l} b=0
* integrator phase-lead: rppd in series with each C cancels the conveyors' excess delay
* (loop kb1 = E2+E5: lead RC1*C1 = 2 tau; loop kb0 = E2+E3+E7: RC1*C1 + RC2*C2 = 3 tau)
XRC1 n2 n2c vss rppd w=2.000u l={s2_rc1_l} b=0
XRC2 n3 n3c vss rppd w=2.000u l={s2_rc2_l} b=0
XC1 n2c vss cap_cmim w=45.000u l={s2_c1_l}
XC2 n3c vss cap_cmim w=45.000u l={s2_c2_l}
.ends section2
