* EVAS proof cell: 1:2 sg13_lv_nmos current mirror, schematic netlist for LVS.
* Devices as tests/cases/mirror/bench.cir.j2 (ratio=2, w=4u, l=2u); bulk on vss.
* MMD: the two dummy units at the row ends (all terminals on vss); the kit LVS
* keeps such devices, so the schematic lists them.
.SUBCKT mirror d o vss
*.PININFO d:B o:B vss:B
MM1 d d vss vss sg13_lv_nmos m=1 w=4u l=2u ng=1
MM2 o d vss vss sg13_lv_nmos m=2 w=4u l=2u ng=1
MMD vss vss vss vss sg13_lv_nmos m=2 w=4u l=2u ng=1
.ENDS
