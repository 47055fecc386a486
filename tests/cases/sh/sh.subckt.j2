* ---------------------------------------------------------------------------
* EVAS block `sh`: bootstrapped NMOS track-and-hold, IHP SG13G2 1.2 V (lv devices)
*   .subckt sh vin vout clk vdd vss
*   vin  : S/H input (driven by the filter's transimpedance, 100 Ohm source)
*   vout : top plate of the 1 pF cap_cmim hold capacitor (bottom plate = vss)
*   clk  : single clock input; clk high = track, clk low = hold
*   vdd/vss : supply
* Sizes come from evas.blocks.sh.size_sh(spec) (template variable `sz`).
* fault_no_boot=True removes the boost capacitor CB: the top plate is then tied to
* vdd by an always-on PMOS, so the switch gate is driven to VDD only (plain switch).
* Internal nodes: phi1 (track), phi1b, phi2 (hold, non-overlapping), g (switch gate),
* tp/bp (boost cap top/bottom plate), x (gate of the boost PMOS MP8), k (cascode).
* ---------------------------------------------------------------------------
.subckt sh vin vout clk vdd vss
* ---- non-overlapping two-phase clock from clk (NAND latch + delay inverters) ----
XICK0N ckb clk vss vss sg13_lv_nmos w={{ sz.wn_log }} l=0.13u ng=1
XICK0P ckb clk vdd vdd sg13_lv_pmos w={{ sz.wp_log }} l=0.13u ng=1
* NAND1(clk, x2) -> n1
XN1A n1 clk n1m vss sg13_lv_nmos w={{ 2*sz.wn_log }} l=0.13u ng=1
XN1B n1m x2 vss vss sg13_lv_nmos w={{ 2*sz.wn_log }} l=0.13u ng=1
XN1C n1 clk vdd vdd sg13_lv_pmos w={{ sz.wp_log }} l=0.13u ng=1
XN1D n1 x2 vdd vdd sg13_lv_pmos w={{ sz.wp_log }} l=0.13u ng=1
* NAND2(ckb, x1) -> n2
XN2A n2 ckb n2m vss sg13_lv_nmos w={{ 2*sz.wn_log }} l=0.13u ng=1
XN2B n2m x1 vss vss sg13_lv_nmos w={{ 2*sz.wn_log }} l=0.13u ng=1
XN2C n2 ckb vdd vdd sg13_lv_pmos w={{ sz.wp_log }} l=0.13u ng=1
XN2D n2 x1 vdd vdd sg13_lv_pmos w={{ sz.wp_log }} l=0.13u ng=1
* delay: n1 -> d1 -> x1 (x1 = NOT phi1), n2 -> d2 -> x2 (x2 = NOT phi2)
{% for a, b in [("n1","d1a"),("d1a","d1b"),("d1b","d1c"),("d1c","x1"),("n2","d2a"),("d2a","d2b"),("d2b","d2c"),("d2c","x2")] %}
XID{{ loop.index }}N {{ b }} {{ a }} vss vss sg13_lv_nmos w={{ sz.wn_log }} l=0.13u ng=1
XID{{ loop.index }}P {{ b }} {{ a }} vdd vdd sg13_lv_pmos w={{ sz.wp_log }} l=0.13u ng=1
{% endfor %}
* buffers: phi1 = NOT x1 (track), phi1b = NOT phi1, phi2 = NOT x2 (hold)
XIB1N phi1 x1 vss vss sg13_lv_nmos w={{ sz.wn_buf }} l=0.13u ng=2
XIB1P phi1 x1 vdd vdd sg13_lv_pmos w={{ sz.wp_buf }} l=0.13u ng=2
XIB2N phi1b phi1 vss vss sg13_lv_nmos w={{ sz.wn_buf }} l=0.13u ng=2
XIB2P phi1b phi1 vdd vdd sg13_lv_pmos w={{ sz.wp_buf }} l=0.13u ng=2
XIB3N phi2 x2 vss vss sg13_lv_nmos w={{ sz.wn_buf }} l=0.13u ng=2
XIB3P phi2 x2 vdd vdd sg13_lv_pmos w={{ sz.wp_buf }} l=0.13u ng=2
* ---- bootstrap ----
* hold: MB1 grounds the bottom plate, MP3 charges the top plate to vdd
XMB1 bp phi2 vss vss sg13_lv_nmos w={{ sz.w_mb1 }} l=0.13u ng=1
XMP3 tp g vdd tp sg13_lv_pmos w={{ sz.w_mp3 }} l=0.13u ng=1
{% if fault_no_boot %}
* FAULT fault_no_boot: boost capacitor removed, top plate held at vdd
XMPF tp vss vdd vdd sg13_lv_pmos w={{ sz.w_mp3 }} l=0.13u ng=1
{% else %}
XCB tp bp cap_cmim w={{ sz.cb_w }} l={{ sz.cb_l }}
{% endif %}
{% if static_boost is defined and static_boost is not none %}
* BENCH-ONLY (noise bench): DC stand-in for the charge on CB in track, 1 GOhm feed
* so that CB stays a capacitor in the small-signal analysis
VSTB tp stb {{ static_boost }}
RSTB stb bp 1G noisy=0
{% endif %}
* track: MP8 connects the charged top plate to the gate; MZ3 pulls x to the bottom plate
XMP8 g x tp tp sg13_lv_pmos w={{ sz.w_mp8 }} l=0.13u ng=2
XMP4 x g tp tp sg13_lv_pmos w={{ sz.w_mp4 }} l=0.13u ng=1
XMZ3 x phi1 bp vss sg13_lv_nmos w={{ sz.w_mz3 }} l=0.13u ng=1
XMZ1 x g bp vss sg13_lv_nmos w={{ sz.w_mz3 }} l=0.13u ng=1
* MI: bottom plate follows the input (Vgs of the switch = voltage on CB)
XMI bp g vin vss sg13_lv_nmos w={{ sz.w_mi }} l=0.13u ng=1
* gate discharge at end of track, MT protects MD (|Vgd| <= vdd)
XMT g vdd k vss sg13_lv_nmos w={{ sz.w_md }} l=0.13u ng=2
XMD k phi1b vss vss sg13_lv_nmos w={{ sz.w_md }} l=0.13u ng=2
* ---- sampling switch and hold capacitor ----
XMS vin g vout vss sg13_lv_nmos w={{ sz.w_sw }} l={{ sz.l_sw }} ng={{ sz.ng_sw }}
XCH vout vss cap_cmim w={{ sz.ch_w }} l={{ sz.ch_l }}
.ends sh
