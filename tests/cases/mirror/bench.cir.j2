* EVAS bench: sg13_lv_nmos current mirror 1:{{ ratio }} (runner proof, block `mirror`)
* corner {{ corner.name }}: {{ corner.mos }} {{ corner.res }} {{ corner.cap }} {{ corner.vdd }} V {{ corner.temp }} C
{{ corner_libs }}
.param vdd={{ corner.vdd }} iref={{ iref }} vout={{ vout }}
.param wu={{ w }} lu={{ l }}
VDD vdd 0 {vdd}
IREF vdd d {iref}
XM1 d d 0 0 sg13_lv_nmos w={wu} l={lu} ng=1
XM2 o d 0 0 sg13_lv_nmos w={wu} l={lu} ng=1 m={{ ratio }}
VOUT vo 0 {vout}
VMEAS vo o 0
