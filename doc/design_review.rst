Design review
=============

Before design work, failing cases were worked through the plan by hand, with
no simulation. Each row is one such case, the fix taken into the architecture,
and the test or run that now covers it. Row 11 came from a second reading of
the plan. Rows 12 to 16 came from a review of the first transistor cut, in
which short benches were run in a copy of the project at the crossings and
over 30 mismatch seeds. Rows 17 to 24 came from a review held once every
row was met with the LNA core extracted, in which the match, noise and cmfb
benches were run in a copy on signoff's own, a merged and a mended netlist of
the core. Rows 25 to 29 came from a review of the plan for the work beyond
the specification (the image rejection at the I/Q pins, the L2 band and the
complex IF filter), held once every leaf was drawn.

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
       cascode on vcas; the trim figure from the vdd_lna current only (the
       test replica of the first cut is gone, see row 12).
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
   * - 12
     - The trim did not trim under mismatch. Over 30 fixed-seed samples at tt
       the trimmed LNA current was up to 14.5 % off target, 10 of 30 outside
       5 %, because the 8 um x 0.13 um test replica mismatched the 128 um
       input pair by about 5 % sigma.
     - serious
     - The trim reads the LNA's own current at the vdd_lna pin, which feeds
       the LNA alone. The replica and the itest pin are removed.
     - Project row trim_mismatch: trim.error_pct over 30 samples at tt,
       27 C, 1.08, 1.2 and 1.32 V.
   * - 13
     - The rows judged a part that is never shipped. Every bench ran at code
       13, while a slow part fuses code 19 to 20, which leaves M1 with 0.290
       to 0.291 V of Vds at ss_cold against the 0.3 V line.
     - serious
     - Every bench that holds the LNA trims the part first, in its own deck,
       and prints the code it fused. vcas is raised about 15 mV.
     - Project row lna_headroom (match.m1_vds_v at every corner); the code
       printed by the top, match and noise benches.
   * - 14
     - The switches left the 0.15 V headroom line at ff_hot (0.094 V at an
       IF common mode of 0.75 vdd), and 0.79 vdd still left about 0.13 V once
       the IF swing and 3 sigma of the loop's common-mode error were counted.
       The error amplifier's input device also left saturation at ss_hot.
     - serious
     - IF common mode at 0.805 vdd, sensing 0.745 of it against the 0.6 vdd
       reference; R_L raised to about 4.4 kOhm to keep the mixer gain.
     - Project rows switch_headroom (top.sw_margin_v at every corner) and
       cm_error (the loop's common-mode error over 30 samples at tt).
   * - 15
     - An in-deck trim can run at the wrong temperature or keep the wrong
       code, because ngspice's `option temp=` rewrites $temp and `reset`
       restores the deck's .temp and undoes every `alter`.
     - serious
     - The corner's temperature is kept in a variable first; the trim bits
       and supplies are parameters; alterparam and reset come before
       `option temp=27`; the deck prints the code and both temperatures and
       gives no figure when the code is outside 0 to 31 or the run is not
       back at its corner.
     - The code and temperatures printed by each bench; the in-deck trim's
       pytest case; the refusing case in doc/records/crossings.txt.
   * - 16
     - The linear trim rule is about 2 % off near the ends of the code range,
       so an ff part 3 sigma high fused code 2 and was rejected at read-back.
     - minor
     - After the read-back, the procedure steps one code toward the target
       when the current is more than half a step off.
     - tests/test_trim.py on a nonlinear code curve from both sides; row
       trim_mismatch.
   * - 17
     - A netlist named by a drawn cell's ``extracted`` key is simulated
       exactly as written. Magic's merged core left a net that only
       capacitors reach, so .op was singular, the LNA drew 0.955 mA and the
       in-deck trim refused; without pre_layout=0 the model's layout estimate
       added to the extracted wiring and S11 read -12.2 dB at tt.
     - serious
     - The project's own extraction (``make layout``) sets pre_layout=0 on
       every MOS and ties each capacitor-only net to vss through 1e15 ohm.
     - doc/records/merged_core.txt: S11, NF, gain and LNA current on the
       merged against signoff's own netlist at the four corners.
   * - 18
     - Drawing a block breaks every bench that probes it by its schematic
       names (switch thresholds in top, the error amplifier's Vds in cmfb, the
       mixer's gate capacitances in the model, .nodeset on the bias core), and
       ngspice only warns on a name that is gone.
     - serious
     - Benches read only ports and labelled nets; device parameters come from
       a schematic operating point in a deck of its own or give way to node
       voltages. Each bench runs once on the extracted block before the
       block's layout key is set.
     - Every block's benches read only its ports and labelled nets: top takes
       the switch thresholds from bench-side twins on lo, if and the mixer's
       labelled tails, the model takes its coupling divider from the gate and
       tank phasors, the cmfb bench reads the loop's labelled nets amp, ref
       and tail, and the .nodeset lines reach the bias core's labelled vn, vp,
       g and x. With each block drawn, every bench that holds it ran once at tt
       with signoff sim on its extraction and logged no warning of a missing
       node or device. With all five leaves extracted, the CI run of baeab62
       ran every bench that a row uses at the four corners, and make
       noise-estimate and make pin-caps ran mixer_noise and pins there; none
       of their logs warns of a missing node or device.
   * - 19
     - The start-up fault stops biting once the bias core is drawn, because
       its patch edits the schematic only.
     - serious
     - The fault is drawn into the bias core's layout script as well, and is
       listed in both configurations that hold the core.
     - tests/faults/startup_fault.patch moves xmsn's gate to vp in
       ip/bias_core.spice and in layout/bias_core.py, and its build redraws
       and re-extracts; it is listed in signoff/bodlyn.toml and
       signoff/bias_core.toml, and fails the startup row in both.
   * - 20
     - The model's P1dB cannot see the IF limit that binds, because its
       mixer level run holds the IF at AC ground.
     - serious
     - The model reads the IF clipping level from its load run at each
       corner and takes the lesser limit; each attempt at the row is also
       swept on the transistors.
     - doc/records/p1db_attempts.txt, with model and transistor figures.
   * - 21
     - The four new lock files fail the lock check at once, and afterwards no
       configuration runs their rows.
     - serious
     - Copies of the lock files with signoff/mixer.toml, cmfb.toml,
       bias_core.toml and trim_mirror.toml at layout = "", each row run on the
       schematic and listed open until its block is drawn.
     - The lock check and the four configurations in CI.
   * - 22
     - The trim row cannot be judged on the mirror alone, because its figure
       is the LNA's own current.
     - minor
     - signoff/trim_mirror.toml lists lna_core, with its layout, and
       bias_core beside the mirror.
     - Row trim in signoff/trim_mirror.toml.
   * - 23
     - The settle and tolerance records looked at gain only, while the same
       transient gives the switch margin and the power.
     - minor
     - The settle and each loosened tolerance are judged on gain, switch
       margin and power alike, from a run saved from t = 0.
     - doc/records/sim_cost.txt.
   * - 24
     - The crossings ran on the schematic core, and centring the match at tt
       alone would give back the bcs crossings.
     - minor
     - The crossings carry the configuration's drawn cells. The PCSNIM cap is
       sized where the worst S11 over the corners and the crossings is least.
     - doc/records/crossings.txt and doc/records/match_centre.txt, both on the
       drawn core.
   * - 25
     - The plan took the wanted tone at +f_IF of I + jQ, where it lies at
       -f_IF: the LO runs Q a quarter period after I and sits below the RF,
       so I + jQ turns the other way, and every image row would read the
       image as the signal.
     - serious
     - The wanted sequence is I - jQ at +f_IF, stated once in
       bodlyn/image.py; irr_db is 20 log10(|W| / |U|), W and U the one-period
       DFTs at +f_IF of I - jQ and I + jQ.
     - tests/test_image.py: I = cos, Q = -sin reads at least 100 dB, Q
       negated at most -100 dB, a set gain and phase error gives the textbook
       ratio. doc/records/image_tone.txt (make image-tone): the top transient
       with the RF at the image (383 f_IF) reads -71.80 dB at tt.
   * - 26
     - A DC-coupled resistive input to the complex IF filter either draws
       the mixers' load current away or breaks the noise line.
     - serious
     - The filter's IF inputs are to be gates only, through a differential
       transconductor a channel.
     - None yet: the filter is not built. Row if-filter of signoff/pending
       holds it open.
   * - 27
     - The filter budget took the image figure at the band's centre and left
       no line for tuning and drift.
     - serious
     - The budget is to be taken from the image band's near edge at the worst
       corner after tuning, with five code bits and lines for rounding, rppd
       drift and finite gain-bandwidth.
     - None yet: the filter is not built. Row if-filter of signoff/pending
       holds it open.
   * - 28
     - 30 samples of a mixer transient do not fit the CI budget.
     - serious
     - The row over 30 samples, irr_mismatch, takes each channel's complex
       gain from the iq bench's AC phasors (RF input at the band to its IF
       load, switches held), which CI already runs on the same seeds. The
       LO-running transient of the same 30 samples is a make target that must
       agree within 1 dB.
     - Rows irr_mismatch of signoff/bodlyn.toml and signoff/bodlyn_l2.toml in
       CI; doc/records/irr_transient.txt (make irr-transient); the table of
       core-seconds by bench before and after L2 in doc/records/sim_cost.txt.
   * - 29
     - The band reached the drive's parameters but not the measurements:
       the top post step took its reference at 385 f_IF, the match and noise
       decks ran at a literal 1575.42 MHz, and the inductors' Q was set at L1.
     - serious
     - The drive file is the one source of the band: every deck prints frf
       and flo and runs its .ac and .noise at them, the inductor model and
       the network take their w0 from it, and the top post step and the
       model read the band from the log and print no figure unless frf is
       300 or 385 f_IF.
     - tests/test_tone.py reads a synthetic 300 f_IF record and refuses an
       off-band one; tests/faults/l2_tank_l1.patch (the L1 tank left in the
       L2 band file) fails function_tt of signoff/bodlyn_l2.toml.
