"""Layout helpers for EVAS cells on IHP SG13G2.

`evas.layout.cc`  — pure-Python common-centroid patterns and centroid checks
                    (no KLayout needed; imported by evas.signoff too).
`evas.layout.kit` — drawing helpers for a generator script run inside KLayout
                    (`klayout -zz -r cells/<block>/layout.py`): SG13_dev PCells
                    (nmos, pmos, rppd, cmim, ptap1, ntap1, via_stack), guard rings,
                    Metal routing with vias, LVS pin labels, shields and the
                    matched-group markers that `evas.signoff.layout_check` reads.

The kit PCells exist only in the KLayout application with the SG13_dev library
loaded (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout): the stand-alone
`klayout.db` Python module has no SG13_dev library, so generators run under
`klayout -zz`. Coordinates in these helpers are in micrometres.
"""
