* EVAS Monte Carlo draw probe (evas.mcstat, issue 44): two identical diode-connected
* devices of each lv MOS type and two identical rppd resistors, each fed its own current.
* Within one instance their difference is mismatch alone; over the seeds its sd is held
* to the kit's own sigma (evas.mcstat.draw_check).
* corner {{ corner.name }}: {{ corner.mos }} {{ corner.res }} {{ corner.cap }} {{ corner.vdd }} V {{ corner.temp }} C
{{ corner_libs }}
.param vdd={{ corner.vdd }}
VDD vdd 0 {vdd}
IN1 vdd n1 {{ i }}
IN2 vdd n2 {{ i }}
XN1 n1 n1 0 0 sg13_lv_nmos w={{ w }} l={{ l }} ng=1
XN2 n2 n2 0 0 sg13_lv_nmos w={{ w }} l={{ l }} ng=1
IP1 p1 0 {{ i }}
IP2 p2 0 {{ i }}
XP1 p1 p1 vdd vdd sg13_lv_pmos w={{ w }} l={{ l }} ng=1
XP2 p2 p2 vdd vdd sg13_lv_pmos w={{ w }} l={{ l }} ng=1
IR1 vdd r1 {{ ir }}
IR2 vdd r2 {{ ir }}
XR1 r1 0 0 rppd w={{ rw }} l={{ rl }} b=0
XR2 r2 0 0 rppd w={{ rw }} l={{ rl }} b=0
.end
