* sg13_lv_nmos Early voltage VA (Id over gds), IHP SG13G2 mos_tt, 27 C, W 10 um, Vgs 0.55 V
*
* Plain ngspice deck, no Python. Needs ngspice 45 and PDK_ROOT exported (the folder that
* holds ihp-sg13g2), e.g. from the repository root:
*
*   export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
*   ngspice -b docs/kit/va_lv_nmos.cir
*
* stdout carries exactly six result lines, name = value in volts (3 significant digits):
*   va_l0p13_vds0p4  va_l0p13_vds0p6  va_l1_vds0p4  va_l1_vds0p6  va_l5_vds0p4  va_l5_vds0p6
* (l0p13 / l1 / l5: L = 0.13 / 1 / 5 um; vds0p4 / vds0p6: Vds = 0.4 / 0.6 V).
* The other stdout lines are ngspice's own notes (Circuit:, Doing analysis ..., No. of Data Rows :).
*
* VA here is Id / gds, the figure asked for. The tangent-intercept Early voltage (where the
* Id(Vds) tangent crosses Id = 0, measured from Vds) is Id / gds - Vds, i.e. 0.4 or 0.6 V less.
*
* Method: gds is the operating-point output conductance of the PSP103 instance
* (@n.xm<k>.nsg13_lv_nmos[gds]); Id is the drain terminal current (ammeter VM<k>).
* Cross-check, always computed: a central finite difference of the terminal current over
* Vds +-10 mV (dc sweep). If the two differ by more than 2 % a line starting with WARNING is
* printed. Run with `ngspice -b -D vacheck docs/kit/va_lv_nmos.cir` to also print both
* figures (lines starting with "check", no equals sign).
*
* Kit models: as the project's templates do (evas/corners.py, evas/sim.py: `.lib cornerMOSlv.lib
* mos_tt` plus the kit's .spiceinit, which sets sourcepath from $PDK_ROOT and loads the OSDI
* models). This deck does not rely on a .spiceinit: ngspice 45 expands $VARIABLES from the
* process environment in .lib/.include paths (an unset PDK_ROOT stops it with "Cannot read
* environmental variable PDK_ROOT"), and the OSDI models are loaded by pre_osdi, which runs
* before the circuit is parsed. ngspice also expands $PDK_ROOT in the pre_osdi paths.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
* tight relative tolerance so the +-10 mV finite difference is not limited by the solver
.options reltol=1e-6

VG g 0 0.55
VD d 0 0.4
* zero-volt ammeters: i(vm<k>) is the current into the drain of XM<k>
VM1 d d1 0
VM2 d d2 0
VM3 d d3 0
XM1 d1 g 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
XM2 d2 g 0 0 sg13_lv_nmos w=10u l=1u ng=1
XM3 d3 g 0 0 sg13_lv_nmos w=10u l=5u ng=1

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
* one OpenMP thread (ngspice reads num_threads at circuit setup, i.e. at the dc below)
set num_threads=1

* one dc sweep of Vds, 0.39 .. 0.61 V in 10 mV steps: index 1 is Vds = 0.4 V, index 21 is
* Vds = 0.6 V; the neighbours (0/2, 20/22) give the +-10 mV finite difference. The
* operating-point gds of each PSP103 instance is saved at every point of the sweep.
save all @n.xm1.nsg13_lv_nmos[gds] @n.xm2.nsg13_lv_nmos[gds] @n.xm3.nsg13_lv_nmos[gds]
dc vd 0.39 0.61 0.01

let i1 = i(vm1)
let i2 = i(vm2)
let i3 = i(vm3)
let g1 = @n.xm1.nsg13_lv_nmos[gds]
let g2 = @n.xm2.nsg13_lv_nmos[gds]
let g3 = @n.xm3.nsg13_lv_nmos[gds]
* x rounded to 3 significant digits
define sig3(x) floor(x * 10^(2 - floor(log10(x))) + 0.5) / 10^(2 - floor(log10(x)))

set ltag = ( l0p13 l1 l5 )
set lum = ( 0.13 1 5 )
foreach k 1 2 3
  let id = i$k
  let gd = g$k
  * Vds = 0.4 V
  let va = id[1] / gd[1]
  let vafd = id[1] * 0.02 / (id[2] - id[0])
  let r = sig3(va)
  let dev = 100 * abs(vafd / va - 1)
  echo "va_$ltag[$k]_vds0p4 = $&r"
  if dev > 2
    echo "WARNING: L $lum[$k] um Vds 0.4 V: op-point gds and finite difference disagree by $&dev percent"
  end
  if $?vacheck
    echo "check L $lum[$k] um Vds 0.4 V: Id/gds op-point $&va finite-difference $&vafd (differ $&dev percent)"
  end
  * Vds = 0.6 V
  let va = id[21] / gd[21]
  let vafd = id[21] * 0.02 / (id[22] - id[20])
  let r = sig3(va)
  let dev = 100 * abs(vafd / va - 1)
  echo "va_$ltag[$k]_vds0p6 = $&r"
  if dev > 2
    echo "WARNING: L $lum[$k] um Vds 0.6 V: op-point gds and finite difference disagree by $&dev percent"
  end
  if $?vacheck
    echo "check L $lum[$k] um Vds 0.6 V: Id/gds op-point $&va finite-difference $&vafd (differ $&dev percent)"
  end
end
.endc

.end
