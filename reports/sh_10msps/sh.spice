* EVAS: S/H sized for sh_10msps
* ---------------------------------------------------------------------------
* EVAS block `sh`: bootstrapped NMOS track-and-hold, IHP SG13G2 1.2 V (lv devices)
*   .subckt sh vin vout voutb clk vdd vss
*   vin  : S/H input (driven by the filter's transimpedance, 100 Ohm source)
*   vout : top plate of the 1 pF cap_cmim hold capacitor
*   voutb: its bottom plate; bottom-plate sampling: MBP grounds it in track and opens
*          first (phi1 falls), so the held value is v(vout) - v(voutb), read across CH
*   clk  : single clock input; clk high = track, clk low = hold
*   vdd/vss : supply
* Sizes come from evas.blocks.sh.size_sh(spec) (template variable `sz`).
* Internal nodes: vddi (the cell's internal supply, see below), x1 (NOT clk), phi1 (track),
* phi1b, phi1d, phi1bd (phi1b delayed: hold), g (switch gate), tp/bp (boost cap top/bottom
* plate), x (gate of the boost PMOS MP8), k (cascode), cl1/cl2 (clamp stack).
* ---------------------------------------------------------------------------
.subckt sh vin vout voutb clk vdd vss
* ---- internal supply vddi: every device of the cell runs from it ----
* The rating of the lv devices (1.32 V) is the fast corner's supply itself, and every node
* held at a rail is kicked a little past it by the edges around it (the hold capacitor's
* recharge through MBP pulls voutb 50 mV below ground, g and phi1 go 20 mV below ground,
* phi1bd 18 mV above its rail): with rail-to-rail swings on vdd/vss some device always sat
* 20-40 mV over 1.32 V. vddi swings every clock, the top plate and the gate-discharge
* cascode inside the rails: XRV (rppd) from vdd with the clamp XCL1..3 (three
* diode-connected NMOS) sets vddi 40-60 mV below vdd at 1.32 V, where the clamp conducts,
* and only the load drop below vdd at 1.08 V, where it is mostly off; XCDEC carries the
* clock edges and the recharge of CB. The only devices left with a terminal at vdd's level
* are the gates on the external clock clk (first inverter, |Vgs| = the clock amplitude).
XRV vdd vddi vss rppd w=1e-06 l=6e-06 b=0
XCDEC vddi vss cap_cmim w=4e-05 l=4e-05
XCL1 vddi vddi cl1 vss sg13_lv_nmos w=4e-06 l=5e-07 ng=1
XCL2 cl1 cl1 cl2 vss sg13_lv_nmos w=4e-06 l=5e-07 ng=1
XCL3 cl2 cl2 vss vss sg13_lv_nmos w=4e-06 l=5e-07 ng=1
* ---- clock: x1 = NOT clk, phi1 = NOT x1 (track), phi1b, phi1bd (hold) ----
* Static inverters only: no series stack, so no internal node that floats. (The former
* NAND2 latch left its stack node floating through the whole hold phase; the falling
* inputs kicked it to -0.22 V with the output at vdd: |Vds| 1.42 V at tt, 1.56 V at fast.)
* Its only job, delaying the rise of phi1, is not needed: every hold-phase device runs on
* phi1bd, which is derived from phi1 itself.
* Edge control (overshoot is the Miller kick of an input edge through the driver's Cgd
* into the output it drives): XCX1 loads x1, so the ideal 50 ps clk edge kicks x1 by
* Cgd/C(x1) only; XCP1/XCP2 slow phi1/phi1b, XCPD slows phi1d. These loads are kept small
* on the phi1b -> phi1bd path: MD (on phi1bd) still drains the gate while MP8 lifts it
* from CB at the start of track, and a slower phi1bd lengthens that overlap (V(CB) falls).
XID1N x1 clk vss vss sg13_lv_nmos w=5e-07 l=0.13u ng=1
XID1P x1 clk vddi vddi sg13_lv_pmos w=1e-06 l=0.13u ng=1
* XPU (weak, always on) keeps x1 a few mV above ground while clk is high: the gate of the
* first inverter is the external clock at vdd's level, so x1 itself must not sit at or
* below ground (|Vgd| of XID1N/XID1P = clk - x1)
XPU x1 vss vddi vddi sg13_lv_pmos w=1.5e-07 l=4e-06 ng=1
XCX1 x1 vss cap_cmim w=8e-06 l=8e-06
* buffers: phi1 = NOT x1 (track), phi1b = NOT phi1; the hold-phase devices run on phi1bd
* below, after the bottom-plate switch has opened
XIB1N phi1 x1 vss vss sg13_lv_nmos w=2e-06 l=0.13u ng=2
XIB1P phi1 x1 vddi vddi sg13_lv_pmos w=4e-06 l=0.13u ng=2
XIB2N phi1b phi1 vss vss sg13_lv_nmos w=2e-06 l=0.13u ng=2
XIB2P phi1b phi1 vddi vddi sg13_lv_pmos w=4e-06 l=0.13u ng=2
XCP1 phi1 vss cap_cmim w=4e-06 l=4e-06
XCP2 phi1b vss cap_cmim w=4e-06 l=4e-06
* phi1bd: phi1b delayed by two more inverters (L = 1.3e-07): MB1 keeps the bottom
* plate grounded while the switch gate rises at the start of track (else the charge the
* gate takes from CB pushes bp below ground), and grounds it again early in the
* track-to-hold gap (bp never floats while phi1 moves).
XIB4N phi1d phi1b vss vss sg13_lv_nmos w=5e-07 l=1.3e-07 ng=1
XIB4P phi1d phi1b vddi vddi sg13_lv_pmos w=1e-06 l=1.3e-07 ng=1
XCPD phi1d vss cap_cmim w=4e-06 l=4e-06
XIB5N phi1bd phi1d vss vss sg13_lv_nmos w=1e-06 l=0.13u ng=1
XIB5P phi1bd phi1d vddi vddi sg13_lv_pmos w=2e-06 l=0.13u ng=1
* ---- bootstrap ----
* hold (phi1bd = phi1b two inverters later, after MBP has taken the sample): MB1 grounds
* the bottom plate, MP3 charges the top plate to vddi, MD (with the protection cascode MT)
* discharges the switch gate. MB1 and MD act together, after the transmission gate
* MTG/MTGP has isolated bp from vin (phi1 low), so the top plate falls with the gate; both
* stay on until phi1bd falls, after phi1 has risen and MP8 has lifted the gate: bp and g
* never float through the non-overlap gaps (a floating bp was kicked below ground, over
* the oxide rating of the devices whose gates sit at vdd).
XMB1 bp phi1bd vss vss sg13_lv_nmos w=1.2e-05 l=0.13u ng=2
XMP3 tp g vddi tp sg13_lv_pmos w=2e-06 l=0.13u ng=1
XCB tp bp cap_cmim w=2.3e-05 l=2.3e-05
* track (phi1): MZ3/MZ1 pull x to the bottom plate, MP8 connects the charged top plate
* to the gate, MI (gate g) holds the bottom plate at vin: Vgs(MS) = V(CB). MI2 (phi1)
* supplies the bottom plate while the gate is still rising (else CB pushes bp below
* ground). MI reaches bp through the transmission gate MTG/MTGP (phi1), which isolates
* bp from vin before MB1 and MD act at phi1bd (vi stays at vin).
XMI vi g vin vss sg13_lv_nmos w=1e-06 l=0.13u ng=1
XMTG bp phi1 vi vss sg13_lv_nmos w=1e-06 l=0.13u ng=1
XMTGP bp phi1b vi vddi sg13_lv_pmos w=2e-06 l=0.13u ng=1
XMI2 bp phi1 vin vss sg13_lv_nmos w=1e-06 l=0.13u ng=1
XMP8 g x tp tp sg13_lv_pmos w=4e-06 l=0.13u ng=2
XMP4 x g tp tp sg13_lv_pmos w=5e-07 l=1.3e-07 ng=1
XMZ3 x phi1 bp vss sg13_lv_nmos w=1e-06 l=0.13u ng=1
XMZ1 x g bp vss sg13_lv_nmos w=4e-06 l=0.13u ng=1
XMT g vddi k vss sg13_lv_nmos w=2e-06 l=0.13u ng=2
XMD k phi1bd vss vss sg13_lv_nmos w=2e-06 l=0.13u ng=2
* ---- sampling switch and hold capacitor ----
XMS vin g vout vss sg13_lv_nmos w=1.6e-05 l=1.3e-07 ng=4
XCH vout voutb cap_cmim w=4.07e-05 l=4.07e-05
* bottom-plate switch: opens at the fall of phi1, before the gate of MS falls (phi1bd):
* the sampling instant and its charge injection do not depend on the signal
XMBP voutb phi1 vss vss sg13_lv_nmos w=1.2e-05 l=0.13u ng=1
* top-plate shunt CX: in hold the hold capacitor floats as one island (vout, voutb);
* the charge MS releases when its gate falls moves the island by dQ/(CX + parasitics)
* and the held value by dQ/CH x C(voutb)/C(island). CX keeps the island above the
* point where MBP would conduct (voutb > -0.1 V) and makes that fraction small.
XCX vout vss cap_cmim w=1.15e-05 l=1.15e-05
* CC from the gate-discharge phase to vout: its rising edge returns the constant part of
* the charge the falling switch gate pulls off the island (keeps voutb near ground in hold)
XCC vout phi1bd cap_cmim w=3e-06 l=3.5e-06
.ends sh
