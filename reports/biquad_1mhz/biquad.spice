* EVAS: section sized for biquad_1mhz (biquad subckt), conveyors below
.subckt biquad in zlp zbp zhp vcm ia1 ia2 ia3 ia4 ia5 ia6 ia7 ia8 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss
XE1 vcm in n1 ia1 ib1 vdd vss eccii_n
XE2 n1 x2 n2 ia2 ib2 vdd vss eccii_p
XE3 n2 x3 n3 ia3 ib3 vdd vss eccii_p
XE5 n2 x5 n1 ia5 ib5 vdd vss eccii_n
XE7 n3 x7 n1 ia7 ib7 vdd vss eccii_n
XE4 n1 x4 zhp ia4 ib4 vdd vss eccii_p
XE6 n2 x6 zbp ia6 ib6 vdd vss eccii_p
XE8 n3 x8 zlp ia8 ib8 vdd vss eccii_p
XR1 n1 vcm vss rppd w=2.000u l=120.090u b=0
XR2 x2 vcm vss rppd w=2.000u l=120.090u b=0
XR3 x3 vcm vss rppd w=2.000u l=120.090u b=0
XR4 x4 vcm vss rppd w=2.000u l=120.090u b=0
XR5 x5 vcm vss rppd w=2.000u l=84.824u b=0
XR6 x6 vcm vss rppd w=2.000u l=84.824u b=0
XR7 x7 vcm vss rppd w=2.000u l=120.090u b=0
XR8 x8 vcm vss rppd w=2.000u l=120.090u b=0
* HP output phase lead: cap_cmim at X4 (R4*CP4 = tau) gives the HP path the same net
* delay as LP and BP (zero after RC1/RC2), so LP + HP cancel at w0 (notch)
XCP4 x4 vss cap_cmim w=19.900u l=19.876u
* integrator phase-lead: rppd in series with each C cancels the conveyors' excess delay
* (loop kb1 = E2+E5: lead RC1*C1 = 2 tau; loop kb0 = E2+E3+E7: RC1*C1 + RC2*C2 = 3 tau)
XRC1 n2 n2c vss rppd w=2.000u l=13.263u b=0
XRC2 n3 n3c vss rppd w=2.000u l=6.496u b=0
XC1 n2c vss cap_cmim w=45.000u l=156.951u
XC2 n3c vss cap_cmim w=45.000u l=156.951u
* input snubber: E1's X (in) has no resistive load (current-driven input); without it E1's
* follower loop has PM -5 / +1 / -11 deg (tt/slow/fast) and the section oscillates at
* 57-88 MHz (cells/biquad/STABILITY.md); 5 kOhm + 5 pF give 49-56 deg at every corner
XRSN in in_sn vss rppd w=0.5u l=8.9u b=0
XCSN in_sn vss cap_cmim w=57.7u l=57.7u
.ends biquad

* ---------------- eccii_p
.subckt eccii_p y x z ia ib vdd vss
* -- bias: IA reference (PMOS diode), copies
XMPRA pra ia vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=8
XMPRAC ia vcp pra vdd sg13_lv_pmos w=10u l=0.25u ng=1 m=8
XMPBA na2 ia vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=4
XMNNA2 na2 na2 na vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XMNNA na na vss vss sg13_lv_nmos w=2.5u l=1u ng=1 m=2
XMPBV vc ia vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=2
XMNV2 vc vc v1 vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XMNV1 v1 v1 vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1
* vcd: cascode gate of the translinear diodes, SA replica + level so D1/D2/copy run at Vds of about 0.2 V
XMPBD vcd ia vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=1
XMNVD2 vcd vcd vd1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMNVD1 vd1 vd1 vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 m=1
XMNNV vcp na vss vss sg13_lv_nmos w=2.5u l=1u ng=1 m=1
XMPV vcp vcp vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 m=1
* -- Y-X follower: NMOS pair, PMOS mirror load, PMOS common source MPX, sink IA at X
XMNT1 t1 na vss vss sg13_lv_nmos w=2.5u l=1u ng=1 m=2
XMN1 g y t1 vss sg13_lv_nmos w=20u l=0.5u ng=2 m=1
XMN2 dx x t1 vss sg13_lv_nmos w=20u l=0.5u ng=2 m=1
XMP1 g dx vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 m=1
XMP2 dx dx vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 m=1
* MPX and its copy MPC are cascoded at vcp: both drains sit at the same voltage, so the
* copy stays exact when X swings with Y (uncascoded, R/r_o of MPX was +3 % of gain in a filter)
XMPX px g vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16 m=1
XMPXC x vcp px vdd sg13_lv_pmos w=80u l=0.25u ng=8 m=1
XMNX xs na vss vss sg13_lv_nmos w=2.5u l=1u ng=1 m=4
XMNXC x vc xs vss sg13_lv_nmos w=20u l=0.13u ng=2 m=1
XCC g x cap_cmim w=10u l=10u
* -- translinear gain cell: D1 <- IA-ix (copy of MPX), D2 <- 2IA-(IA-ix) = IA+ix
XMPC pc g vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16 m=1
XMPCC g1 vcp pc vdd sg13_lv_pmos w=80u l=0.25u ng=8 m=1
* 2IA source, cascoded like its reference (the gain is n*I_tail/I(MPS2) exactly)
XMPS2 ps2 ia vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=16
XMPS2C g2 vcp ps2 vdd sg13_lv_pmos w=10u l=0.25u ng=1 m=16
XMC1 g1 vcd e1 vss sg13_lv_nmos w=50u l=0.13u ng=5 m=1
XMD1 e1 g1 sa vss sg13_lv_nmos w=300u l=0.5u ng=15 m=1
XMCK g2 vcd ek vss sg13_lv_nmos w=50u l=0.13u ng=5 m=1
XMDK ek g1 sa vss sg13_lv_nmos w=300u l=0.5u ng=15 m=1
XMC2 g2 vcd e2 vss sg13_lv_nmos w=50u l=0.13u ng=5 m=1
XMD2 e2 g2 sa vss sg13_lv_nmos w=300u l=0.5u ng=15 m=1
XML sa sa vss vss sg13_lv_nmos w=60u l=0.5u ng=6 m=1
* tail IB/2 from the ib reference: cascoded mirror, wide-swing reference diode, so the
* two bottom devices see the same Vds at every IB (NMOS VA is only about 3 V here)
XMPBB vcb ia vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=1
XMNVB vcb vcb vss vss sg13_lv_nmos w=0.4u l=4u ng=1 m=1
XMNRBC ib vcb rb vss sg13_lv_nmos w=40u l=0.13u ng=4 m=2
XMNRB rb ib vss vss sg13_lv_nmos w=10u l=4u ng=1 m=2
XMNT2C s vcb st vss sg13_lv_nmos w=40u l=0.13u ng=4 m=1
XMNT2 st ib vss vss sg13_lv_nmos w=10u l=4u ng=1 m=1
XM3 c3 g1 s vss sg13_lv_nmos w=360u l=0.45u ng=36 m=1
XM4 c4 g2 s vss sg13_lv_nmos w=360u l=0.45u ng=36 m=1
XM3C na3 vcd c3 vss sg13_lv_nmos w=60u l=0.13u ng=6 m=1
XM4C nb4 vcd c4 vss sg13_lv_nmos w=60u l=0.13u ng=6 m=1
* PMOS loads: wide-swing cascoded diodes, every PMOS mirror device below a cascode at vcp
XMPLA pla na3 vdd vdd sg13_lv_pmos w=20u l=0.75u ng=2 m=1
XMPLAC na3 vcp pla vdd sg13_lv_pmos w=10u l=0.25u ng=1 m=1
XMPLB plb nb4 vdd vdd sg13_lv_pmos w=20u l=0.75u ng=2 m=1
XMPLBC nb4 vcp plb vdd sg13_lv_pmos w=10u l=0.25u ng=1 m=1
* load pedestal I0 (sunk from both load nodes, cancels at Z): keeps the output mirrors
* out of deep weak inversion at k = 0.5 (bandwidth and matching)
XMNI3 na3 na vss vss sg13_lv_nmos w=1.25u l=1u ng=1 m=1
XMNI4 nb4 na vss vss sg13_lv_nmos w=1.25u l=1u ng=1 m=1
* -- output: I3 flows in node na3, I4 in nb4 (I4 - I3 = +IB/(2IA) * ix_in)
* sourced into z: n * I(na3); sunk from z: n * I(nb4)
XMPO po na3 vdd vdd sg13_lv_pmos w=20u l=0.75u ng=2 m=2
XMPOC z vcp po vdd sg13_lv_pmos w=10u l=0.25u ng=1 m=2
XMPE pe nb4 vdd vdd sg13_lv_pmos w=20u l=0.75u ng=2 m=1
XMPEC ne vcp pe vdd sg13_lv_pmos w=10u l=0.25u ng=1 m=1
XMNEC ne vc ns vss sg13_lv_nmos w=3u l=0.25u ng=1 m=1
XMNE ns ne vss vss sg13_lv_nmos w=3u l=3u ng=1 m=1
XMNOC z vc no vss sg13_lv_nmos w=3u l=0.25u ng=1 m=2
XMNO no ne vss vss sg13_lv_nmos w=3u l=3u ng=1 m=2
.ends eccii_p
* ---------------- eccii_n
.subckt eccii_n y x z ia ib vdd vss
* -- bias: IA reference (PMOS diode), copies
XMPRA pra ia vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=8
XMPRAC ia vcp pra vdd sg13_lv_pmos w=10u l=0.25u ng=1 m=8
XMPBA na2 ia vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=4
XMNNA2 na2 na2 na vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XMNNA na na vss vss sg13_lv_nmos w=2.5u l=1u ng=1 m=2
XMPBV vc ia vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=2
XMNV2 vc vc v1 vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XMNV1 v1 v1 vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1
* vcd: cascode gate of the translinear diodes, SA replica + level so D1/D2/copy run at Vds of about 0.2 V
XMPBD vcd ia vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=1
XMNVD2 vcd vcd vd1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMNVD1 vd1 vd1 vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 m=1
XMNNV vcp na vss vss sg13_lv_nmos w=2.5u l=1u ng=1 m=1
XMPV vcp vcp vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 m=1
* -- Y-X follower: NMOS pair, PMOS mirror load, PMOS common source MPX, sink IA at X
XMNT1 t1 na vss vss sg13_lv_nmos w=2.5u l=1u ng=1 m=2
XMN1 g y t1 vss sg13_lv_nmos w=20u l=0.5u ng=2 m=1
XMN2 dx x t1 vss sg13_lv_nmos w=20u l=0.5u ng=2 m=1
XMP1 g dx vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 m=1
XMP2 dx dx vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 m=1
* MPX and its copy MPC are cascoded at vcp: both drains sit at the same voltage, so the
* copy stays exact when X swings with Y (uncascoded, R/r_o of MPX was +3 % of gain in a filter)
XMPX px g vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16 m=1
XMPXC x vcp px vdd sg13_lv_pmos w=80u l=0.25u ng=8 m=1
XMNX xs na vss vss sg13_lv_nmos w=2.5u l=1u ng=1 m=4
XMNXC x vc xs vss sg13_lv_nmos w=20u l=0.13u ng=2 m=1
XCC g x cap_cmim w=10u l=10u
* -- translinear gain cell: D1 <- IA-ix (copy of MPX), D2 <- 2IA-(IA-ix) = IA+ix
XMPC pc g vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16 m=1
XMPCC g1 vcp pc vdd sg13_lv_pmos w=80u l=0.25u ng=8 m=1
* 2IA source, cascoded like its reference (the gain is n*I_tail/I(MPS2) exactly)
XMPS2 ps2 ia vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=16
XMPS2C g2 vcp ps2 vdd sg13_lv_pmos w=10u l=0.25u ng=1 m=16
XMC1 g1 vcd e1 vss sg13_lv_nmos w=50u l=0.13u ng=5 m=1
XMD1 e1 g1 sa vss sg13_lv_nmos w=300u l=0.5u ng=15 m=1
XMCK g2 vcd ek vss sg13_lv_nmos w=50u l=0.13u ng=5 m=1
XMDK ek g1 sa vss sg13_lv_nmos w=300u l=0.5u ng=15 m=1
XMC2 g2 vcd e2 vss sg13_lv_nmos w=50u l=0.13u ng=5 m=1
XMD2 e2 g2 sa vss sg13_lv_nmos w=300u l=0.5u ng=15 m=1
XML sa sa vss vss sg13_lv_nmos w=60u l=0.5u ng=6 m=1
* tail IB/2 from the ib reference: cascoded mirror, wide-swing reference diode, so the
* two bottom devices see the same Vds at every IB (NMOS VA is only about 3 V here)
XMPBB vcb ia vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=1
XMNVB vcb vcb vss vss sg13_lv_nmos w=0.4u l=4u ng=1 m=1
XMNRBC ib vcb rb vss sg13_lv_nmos w=40u l=0.13u ng=4 m=2
XMNRB rb ib vss vss sg13_lv_nmos w=10u l=4u ng=1 m=2
XMNT2C s vcb st vss sg13_lv_nmos w=40u l=0.13u ng=4 m=1
XMNT2 st ib vss vss sg13_lv_nmos w=10u l=4u ng=1 m=1
XM3 c3 g1 s vss sg13_lv_nmos w=360u l=0.45u ng=36 m=1
XM4 c4 g2 s vss sg13_lv_nmos w=360u l=0.45u ng=36 m=1
XM3C na3 vcd c3 vss sg13_lv_nmos w=60u l=0.13u ng=6 m=1
XM4C nb4 vcd c4 vss sg13_lv_nmos w=60u l=0.13u ng=6 m=1
* PMOS loads: wide-swing cascoded diodes, every PMOS mirror device below a cascode at vcp
XMPLA pla na3 vdd vdd sg13_lv_pmos w=20u l=0.75u ng=2 m=1
XMPLAC na3 vcp pla vdd sg13_lv_pmos w=10u l=0.25u ng=1 m=1
XMPLB plb nb4 vdd vdd sg13_lv_pmos w=20u l=0.75u ng=2 m=1
XMPLBC nb4 vcp plb vdd sg13_lv_pmos w=10u l=0.25u ng=1 m=1
* load pedestal I0 (sunk from both load nodes, cancels at Z): keeps the output mirrors
* out of deep weak inversion at k = 0.5 (bandwidth and matching)
XMNI3 na3 na vss vss sg13_lv_nmos w=1.25u l=1u ng=1 m=1
XMNI4 nb4 na vss vss sg13_lv_nmos w=1.25u l=1u ng=1 m=1
* -- output: I3 flows in node na3, I4 in nb4 (I4 - I3 = +IB/(2IA) * ix_in)
* sourced into z: n * I(nb4); sunk from z: n * I(na3)
XMPO po nb4 vdd vdd sg13_lv_pmos w=20u l=0.75u ng=2 m=2
XMPOC z vcp po vdd sg13_lv_pmos w=10u l=0.25u ng=1 m=2
XMPE pe na3 vdd vdd sg13_lv_pmos w=20u l=0.75u ng=2 m=1
XMPEC ne vcp pe vdd sg13_lv_pmos w=10u l=0.25u ng=1 m=1
XMNEC ne vc ns vss sg13_lv_nmos w=3u l=0.25u ng=1 m=1
XMNE ns ne vss vss sg13_lv_nmos w=3u l=3u ng=1 m=1
XMNOC z vc no vss sg13_lv_nmos w=3u l=0.25u ng=1 m=2
XMNO no ne vss vss sg13_lv_nmos w=3u l=3u ng=1 m=2
.ends eccii_n
