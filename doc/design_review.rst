Design review
=============

Before design work, failing cases were worked through the plan by hand, with
no simulation. Each row is one such case, the fix taken into the architecture,
and the test or run that now covers it. Row 11 came from a second reading of
the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With the cascode gates at vdd, the input pair's Vds runs from 0.40 V
       (ss, 1.08 V) to 0.71 V (ff, 1.32 V) while the bias diode sits at its own
       Vgs, so at a fixed ib the LNA current moves by 5 to 11 % with supply and
       a trim on a copy of ib cannot see it.
     - serious
     - Cascode gates on vcas from the bias core; the diode MB under a replica
       cascode on vcas; itest from a replica half whose drain the tester holds
       at vdd; the trim figure from the vdd_lna current only.
     - Row trim at every process corner and at 1.08, 1.2 and 1.32 V; the trim
       bench prints the LNA current at code 13 at the three supplies
       (i_lna13_1v08_ma, i_lna13_1v20_ma, i_lna13_1v32_ma).
   * - 2
     - A loaded input Q of 3 puts S11 at -10.4 dB with MIM at +-10 % even with
       the typical corner perfectly centred, and doubles the Lg loss line in
       the noise budget.
     - serious
     - Loaded input Q of 1.5 (2 at most), centred at tt near -20 dB; the NF
       budget recomputed as a cascade at 358 K.
     - Rows s11 and nf at every corner, with cap wcs and bcs in the slow and
       fast corners.
   * - 3
     - At -50 dBm the top bench drives the mixers within 1 dB of compression,
       so gain and model agreement read low; the P1dB budget was about 20 dB
       optimistic.
     - serious
     - The top bench drives -65 dBm; -65 and -71 dBm must agree within
       0.1 dB; the P1dB target is about -45 dBm, so the stretch row prints
       unmet.
     - make level-check (recorded in doc/records/level_check.txt); the p1db
       stretch row.
   * - 4
     - The switches lose saturation first at ff, 85 C, 1.32 V: with the IF
       common mode at 0.7 vdd the switch Vgd leaves 0.11 V of margin.
     - serious
     - IF common mode at 0.75 vdd; a switch headroom line at ff_hot.
     - The top bench prints sw_vgd_max_v beside the gain at every corner.
   * - 5
     - A start-up figure taken against the core's own end value passes a core
       stuck at 1 pA.
     - serious
     - Judge against the same corner's current with the core forced on; no
       value when the core never gets there or the last 1 us is not flat
       within 1 %.
     - Row startup at every corner; the planted fault
       tests/faults/startup_fault.patch must fail it.
   * - 6
     - An AC bench whose operating point lands in the zero-current state
       reads capacitive feedthrough, so the I/Q row passes and the loop finds
       no crossing.
     - serious
     - Every AC, noise and transient bench prints its bias and block
       currents and no figure when any is under half of typical; .nodeset on
       the core's gates.
     - The current lines of each bench; make dead-core runs iq and cmfb with
       the core held off in a copy (recorded in doc/records/dead_core.txt).
   * - 7
     - An iq bench at 4.092 MHz with a 6 MHz coupling corner reads about
       5 dB low and weighs R_b and Cc mismatch; ideal DC blocks on both sides
       of a node leave the operating point singular.
     - minor
     - R_b (Cc + C_gate) >= 0.25 us; the drive is a source at DC vdd through
       the tank's impedance.
     - The iq bench prints each mixer's gain.
   * - 8
     - A trim of (30 + code)/46 corrects -25 % to +53 %, lopsided against the
       expected -25 % to +37 %.
     - minor
     - ib = I_u (33 + code), nominal code 13: corrects -28 % to +39 %.
     - Row trim; tests/test_trim.py.
   * - 9
     - The budget lines did not add up to their targets.
     - minor
     - Each target is the sum of its lines.
     - The datasheet's budget table against the measured figures.
   * - 10
     - The CPU budget left out the runs that repeat the top transient.
     - minor
     - All runs listed; trim legs as kit devices with m=; the model-moving
       fault aimed at function_tt alone.
     - CI wall time recorded in the README.
   * - 11
     - The trim bench picked a new code at each supply, while a part is fused
       once: a part 4 % off at either supply limit at code 13 passed every run
       but could reach 6.3 % once fused.
     - serious
     - The code is picked once for each process corner at 1.2 V and 27 C and
       kept; error_pct is taken with that code at each of the row's supplies;
       a supply line is added to the trim budget.
     - bodlyn/trim_bench.py (trim_code printed beside each error_pct); row
       trim.
