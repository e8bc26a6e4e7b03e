* Drive probes

* Each probe carries one drive setting as a node voltage, read after the operating point.
vprf drive_prf_dbm 0 {prf_dbm}
rprf drive_prf_dbm 0 1meg
vpeak drive_vsrc_peak 0 {vsrc_peak}
rpeak drive_vsrc_peak 0 1meg
vfrf drive_frf 0 {frf}
rfrf drive_frf 0 1meg
vflo drive_flo 0 {flo}
rflo drive_flo 0 1meg
vtlo drive_tlo 0 {tlo}
rtlo drive_tlo 0 1meg
vtedge drive_tedge 0 {tedge}
rtedge drive_tedge 0 1meg
