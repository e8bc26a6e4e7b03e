# Bodlyn

Bodlyn is a GPS L1 receive front-end macro for IHP SG13G2. A differential
inductively degenerated cascode LNA with parallel gate capacitors for
power-constrained simultaneous noise and input matching (PCSNIM) feeds two
double-balanced Gilbert mixers with PMOS current bleeding. They convert
1575.42 MHz to a 4.092 MHz low IF with a 1571.328 MHz LO. A resistor-sensed
common-mode loop holds each mixer's IF output at 0.805 vdd, a constant-gm bias
core with start-up sets every current, and a 5-bit trim mirror sets the LNA
bias in production. It runs from 1.08 to 1.32 V over -40 to 85 C. Every block
is hand-written SPICE on the kit's sg13_lv MOS, rppd, rsil and cap_cmim
devices, sized from gm/ID tables swept on the kit.

The I/Q pair tells the wanted band from its image, which lands on the same
4.092 MHz: the wanted signal is I - jQ at +4.092 MHz, and the image rejection
at the pins is a row of its own at the four corners and over 30 mismatch
samples. An L2 variant receives 1227.60 MHz with a 1223.508 MHz LO on the same
drawn leaves, currents, trim code and IF; only the band file ip/band_l2.spice
differs from L1 (tank inductors 13.2 nH with a 13.1 um de-Q rppd, off-chip Lg
44 nH, balun 12.96 nH and 1.296 pF), and signoff/bodlyn_l2.toml signs it off.

```
 rf_p/rf_n --> lna_core -- lna (cascode, Ls, Ld, tank) --+-- Cc --> mixer I --> if_ip/if_in
 (off-chip Lg,    ^ ib  ^ vcas                            |              ^ vbp -- cmfb I
  balun, match)   |     |                                 +-- Cc --> mixer Q --> if_qp/if_qn
           trim_mirror <-- t4..t0                                        ^ vbp -- cmfb Q
                  ^ iref
              bias_core --> vcas, reference currents to both mixers and both cmfb
```

## Results

<!-- results: written by python3 -m bodlyn.results -->
Run: `bash .ci/run on a clean clone of commit f0293d8 with CI=true and no HOME (make ci: gm/ID tables, layout and extraction, unit tests, then signoff run on every configuration in signoff/ side by side)`.

The macro's sign-off (signoff/bodlyn.toml) ended in SIGNOFF PASS.
Every leaf is drawn (core, mixers, loops, bias core and trim mirror), and every bench simulates their extractions with merged
fingers. Only the wiring between blocks keeps its estimated loads in ip/bodlyn.spice, since
the macro is not assembled.
Rows that are not met, and parts not built yet, are listed in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Receive function at typical: lesser of I and Q conversion gain (transistors, transient) | at least 24 | 29.605 | dB | tt | 29.605 | 29.605 | met | extracted |
| Receive function at every corner: lesser of I and Q conversion gain (transistors, transient) | at least 24 | 28.511 | dB | ss_hot | 28.511 | 29.605 | met | extracted |
| Conversion gain, differential LNA input to differential I output (transistors, transient) | at least 24 | 28.519 | dB | ss_hot | 28.519 | 29.607 | met | extracted |
| LNA noise figure at 1575.42 MHz from .noise, 50 ohm source at 290 K (transistors) | at most 3.8 | 1.7135 | dB | ff_hot | 1.264 | 1.7135 | met | extracted |
| S11 at 1575.42 MHz referred to 50 ohm through the one fixed network (transistors) | at most -10 | -24.448 | dB | ss_hot | -33.67 | -24.448 | met | extracted |
| I/Q gain imbalance over 30 fixed-seed mismatch samples at typical, AC with the switches held (transistors) | at most 0.5 | 0.19668 | dB | tt sample 20 | 0.0050982 | 0.19668 | met | extracted |
| LNA bias current after trim at 27 C, distance from target, each process and supply corner (transistors) | at most 5 | 2.944 | % | tt temp=27 vdd=1.08 | 0.3309 | 2.944 | met | extracted |
| LNA bias current before trim at 27 C, distance from target: reported, not a limit (transistors) | no limit | 0.9217 | % | tt temp=27 vdd=1.08 | 0.9217 | 18.54 | measured (stretch) | extracted |
| Bias core running after the end of a 10 us supply ramp (transistors) | at most 2 | 0 | us | tt | 0 | 0 | met | extracted |
| Total power with the LO running, at typical (transistors, transient) | at most 9 | 6.8655 | mW | tt | 6.8655 | 6.8655 | met | extracted |
| Phase margin of each mixer's common-mode loop (transistors, AC loop gain) | at least 45 | 57.484 | deg | ff_hot | 57.484 | 65.023 | met | extracted |
| Model against transistors on conversion gain, absolute difference at each corner (model) | at most 1 | 0.17919 | dB | ff_hot | 0.021688 | 0.17919 | met | model, against extracted |
| Input 1 dB compression point (model) | at least -25 | -41.359 | dBm | tt | -41.359 | -39.895 | missed (stretch) | model, against extracted |
| LNA current with the fused code at 1.08 and 1.32 V against 1.2 V, 27 C, each process corner (transistors) | at most 2.5 | 2.387 | % | ff_hot temp=27 | 1.984 | 2.387 | met | extracted |
| LNA bias current after trim at 27 C, distance from target, over 30 fixed-seed mismatch samples at typical (transistors) | at most 5 | 3.089 | % | tt temp=27 vdd=1.08 sample 21 | 0.176 | 3.089 | met | extracted |
| Vds of the LNA input device M1 at the fused code, operating point of the match bench (transistors) | at least 0.3 | 0.32455 | V | ss_cold | 0.32455 | 0.59889 | met | extracted |
| Switch Vth - Vgd of a held switch over the IF swing, top transient (transistors) | at least 0.15 | 0.17651 | V | ff_hot | 0.17651 | 0.33412 | met | extracted |
| IF common mode's distance from 0.805 vdd over 30 fixed-seed mismatch samples at typical (transistors) | at most 24 | 7.1752 | mV | tt sample 20 | 0.31152 | 7.1752 | met | extracted |
| IF common mode 380 to 480 ns after a common-mode kick, distance from its operating point (transistors) | at most 0.5 | 0.027825 | mV | ss_cold | 0.0165 | 0.027825 | met | extracted |
| Image rejection at the I/Q pins: wanted sequence I - jQ over I + jQ at +f_IF, top transient (transistors) | at least 35 | 66.123 | dB | ss_hot | 66.123 | 75.792 | met | extracted |
| Image rejection from the I/Q gain and phase error over 30 fixed-seed mismatch samples at typical, AC with the switches held (transistors) | at least 35 | 35.14 | dB | tt sample 20 | 35.14 | 59.911 | met | extracted |

The L2 variant (signoff/bodlyn_l2.toml) runs the same drawn leaves, currents and trim code with
the L2 band file, and ended in SIGNOFF PASS. Its rows beside the same rows at L1:

| Row | Limit | L1, 1575.42 MHz worst | where | L2, 1227.60 MHz worst | where | Unit | L2 status |
|---|---|---|---|---|---|---|---|
| function_tt | at least 24 | 29.605 | tt | 32.565 | tt | dB | met |
| function | at least 24 | 28.511 | ss_hot | 31.535 | ss_hot | dB | met |
| gain | at least 24 | 28.519 | ss_hot | 31.54 | ss_hot | dB | met |
| power | at most 9 | 6.8655 | tt | 6.9049 | tt | mW | met |
| switch_headroom | at least 0.15 | 0.17651 | ff_hot | 0.16727 | ff_hot | V | met |
| nf | at most 3.8 | 1.7135 | ff_hot | 1.688 | ff_hot | dB | met |
| s11 | at most -10 | -24.448 | ss_hot | -22.163 | ss_hot | dB | met |
| lna_headroom | at least 0.3 | 0.32455 | ss_cold | 0.32447 | ss_cold | V | met |
| irr | at least 35 | 66.123 | ss_hot | 70.43 | ss_hot | dB | met |
| irr_mismatch | at least 35 | 35.14 | tt sample 20 | 35.992 | tt sample 20 | dB | met |

The drawn blocks on their own, each with DRC, LVS and its row on its extraction:

signoff/lna_core.toml, SIGNOFF PASS (1790 um2, 164 fF of wiring capacitance):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| LNA noise figure at 1575.42 MHz from .noise, 50 ohm source at 290 K, drawn core extracted (transistors) | at most 3.8 | 1.7135 | dB | ff_hot | 1.264 | 1.7135 | met | extracted |

signoff/mixer.toml, SIGNOFF PASS (5172 um2, 287 fF of wiring capacitance):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| I/Q gain imbalance over 30 fixed-seed mismatch samples at typical, AC with the switches held, drawn mixer extracted (transistors) | at most 0.5 | 0.19668 | dB | tt sample 20 | 0.0050982 | 0.19668 | met | extracted |

signoff/cmfb.toml, SIGNOFF PASS (10943 um2, 366 fF of wiring capacitance):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Phase margin of the mixer's common-mode loop (transistors, AC loop gain), drawn loop extracted | at least 45 | 57.484 | deg | ff_hot | 57.484 | 65.023 | met | extracted |
| IF common mode 380 to 480 ns after a common-mode kick, distance from its operating point, drawn loop extracted (transistors) | at most 0.5 | 0.027825 | mV | ss_cold | 0.0165 | 0.027825 | met | extracted |

signoff/bias_core.toml, SIGNOFF PASS (8015 um2, 384 fF of wiring capacitance):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Bias core running after the end of a 10 us supply ramp (transistors), drawn core extracted | at most 2 | 0 | us | tt | 0 | 0 | met | extracted |

signoff/trim_mirror.toml, SIGNOFF PASS (18069 um2, 2129 fF of wiring capacitance):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| LNA bias current after trim at 27 C, distance from target, each process and supply corner (transistors), drawn mirror extracted | at most 5 | 2.944 | % | tt temp=27 vdd=1.08 | 0.3309 | 2.944 | met | extracted |

The top bench at each corner, from the same run, after the in-deck trim (switch margin is Vth - Vgd
of a held switch):

| corner | I gain (dB) | Q gain (dB) | power (mW) | LNA (mA) | mixers (mA) | bias (mA) | fused code | switch margin (V) | image rejection (dB) |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot | 29.5 | 29.5 | 10.5 | 3.98 | 3.645 | 0.3311 | 6 | 0.1765 | 75.79 |
| ss_cold | 28.68 | 28.68 | 4.32 | 2.221 | 1.602 | 0.1771 | 19 | 0.3341 | 70.61 |
| ss_hot | 28.52 | 28.51 | 6.963 | 3.631 | 2.528 | 0.2882 | 19 | 0.3011 | 66.12 |
| tt | 29.61 | 29.61 | 6.865 | 2.972 | 2.502 | 0.2477 | 12 | 0.2596 | 74.19 |

That CI run took 954 s of wall time on 8 cores.
<!-- end of results -->

## Image rejection and the L2 variant

The wanted signal at the pins is I - jQ at +4.092 MHz, because the LO sits
below the RF and Q's LO runs a quarter period after I's; the image band
(1567.236 MHz, 383 f_IF) is I + jQ. bodlyn/image.py gives irr_db, the ratio
of the two sequences' DFTs at +4.092 MHz over one IF period. In the CI run
of the results above, the rows irr (top transient) and irr_mismatch (30
fixed-seed mismatch samples at tt, the iq bench's complex gains with the
switches held) read:

| row | limit | L1 worst | where | L2 worst | where |
|---|---|---|---|---|---|
| irr, top transient at the four corners | at least 35 dB | 66.12 dB | ss_hot | 70.43 dB | ss_hot |
| irr_mismatch, worst of 30 samples | at least 35 dB | 35.14 dB | tt sample 20 | 35.99 dB | tt sample 20 |

Sample 20 has Q 0.27 dB and 0.88 deg off, which leaves 0.14 dB of margin at
L1. `make image-tone` (doc/records/image_tone.txt) drives the RF at the image
at tt: irr_db reads -71.80 dB, the sequences the other way round, and no gain
is printed. `make irr-transient` (doc/records/irr_transient.txt) runs the same
30 samples with the LO running: the worst of the 30 agrees, 35.14 dB held and
35.15 dB running, while 18 samples lie further apart than 1 dB and stay
listed in signoff/pending.

The L2 variant changes only the band file; the L1 drawn core meets every L2
row (doc/records/l2_core.txt), so no L2 core is drawn:

| part | L1 | L2 |
|---|---|---|
| tank inductor Ld, each side, Q 10 at the band | 8 nH | 13.2 nH |
| tank MIM across the pair | 17.8 um square | 17.8 um square |
| de-Q rppd across the tank, length | 10.2 um | 13.1 um |
| off-chip gate inductor Lg, Q 30 | 28 nH | 44 nH |
| off-chip lattice balun, L and C | 10.10 nH, 1.010 pF | 12.96 nH, 1.296 pF |
| source inductor Ls | 2.4 nH | 2.4 nH |

![S11 and NF of both bands](doc/plots/bands.png)

S11 and LNA noise figure of both bands at tt, every leaf extracted, each band
with its own network and tank, drawn by `make plots` on commit f0293d8
(`make plot-bands` draws it alone); its match and noise runs printed the CI
run's figures at tt (S11 -33.67 and -28.29 dB, NF 1.524 and 1.466 dB). The model agrees
with the transistors at L2 within 0.171 dB (ff_hot, doc/records/model_l2.txt,
`make model-l2`), and the L2 match and noise benches pass at the twelve
crossings (doc/records/crossings_bodlyn_l2_match_noise.txt).

Two repairs came with them. layout/extract.py now gives each merged MOS the
drain and source junctions summed over the fingers it stands for, not one
finger's (doc/records/merged_areas.txt, `make merged-areas`): the gain fell
0.05 to 0.06 dB at every corner, S11 moved by 0.09 to 0.20 dB, and the switch
margin and NF by under 0.1 mV and 0.001 dB. The extraction also writes its
couplings in sorted order, the same every run. With them, the ff_hot top
transient stopped on a too-small time step in one coupling order or another,
which a 1 pS shunt from every node to ground (`.option rshunt=1e12` in
bench/top.sp) cured, moving the ff_hot gain by 0.001 dB (doc/design_notes.md).

With L2 the CI run holds two macro configurations side by side. A clean-clone
run of 90f7a31 took 1138 s in all (make ci 1136 s), 62 s inside the 20
minutes: the model bench ran its block runs and its top transient one after
another, 786 s at one corner, the longest chain of the run. It now runs them
side by side, four ngspice threads at once. The clean-clone run of f0293d8
above took 954 s in all (make ci 952 s), against 923 s (make ci 914 s) for
the tree before L2 with the same extraction and top bench. A clean-clone run
of 65f683c, which changes documents and only the way the model bench writes
its decks (the same decks), took 1050 s and printed the same figures, so
two runs of the same circuits differed by about 100 s.
doc/records/sim_cost.txt gives each bench's summed run time in the runs before
and after L2. Side by side at tt, the top transient took 164 s of ngspice time with
the 1 pS shunts and 166 s without (`signoff sim signoff/bodlyn.toml top
--corner tt` on f0293d8 and on a copy without the shunt line, both at once,
beside make plots). The shunts moved the gain from 29.6063 to 29.6052 dB and
the image rejection at tt from 77.2 to 74.2 dB: without mismatch the image is
a residue over 70 dB under the wanted signal either way, against a limit of
35 dB.

## What drawing the loop, the bias core and the trim mirror moved

The table compares the macro's figures with the core and the mixers drawn and
the other three leaves on their schematics (`signoff run signoff/bodlyn.toml
-j 2` on commit 508255f) with the clean-clone CI run of baeab62, in which every
leaf is extracted, each figure as before -> after. The cascaded NF estimate is
from doc/records/noise_cascade.txt of each commit, and
doc/records/leaves_drawn.txt gives every row of the sign-off at every corner.

No conversion gain, switch margin, power or NF moved by more than 0.01 dB,
1 mV or 0.1 %. The rows that moved by more than 1 % are the loop's phase
margin, 1.3 to 1.4 deg lower at every corner (57.5 deg worst at ff_hot), from
the drawn loop's wiring, and the start-up at ss_hot, which fell from 0.078 us
to 0 (running at the ramp's end). The worst of 30 samples of the I/Q imbalance
rose from 0.132 to 0.197 dB and of the IF common-mode error fell from 8.1 to
7.2 mV. The extractions hold other devices in another order than the
schematics, so each fixed seed draws another part, while the mean over the 30
samples moved little (0.053 to 0.060 dB and 2.7 to 2.6 mV).
doc/design_notes.md gives the causes. Each
IF pin of a mixer now presents 76 to 88 fF with its drawn loop's sense string
(doc/records/pin_caps.txt, `make pin-caps`), and each LO pin 51 to 58 fF with
its switches held on and 41 to 42 fF held off.

Side by side at tt, the top transient took 165 s with every leaf extracted and
150 s with the loop, the bias core and the trim mirror on their schematics
(`signoff sim signoff/bodlyn.toml top --corner tt`, both at once), about 10 %
more. The merged extraction keeps the new leaves small: 81 instances for the
loop (67 of them its rppd units), 23 for the bias core and 28 for the trim
mirror's 372 units and fingers.

<!-- moves: written by python3 -m bodlyn.moves -->
| corner | I conversion gain (dB) | Q conversion gain (dB) | I/Q gain difference (dB) | switch margin, Vth - Vgd (V) | power (mW) | model against transistors (dB) | cascaded NF estimate (dB) |
|---|---|---|---|---|---|---|---|
| tt | 29.67 -> 29.66 | 29.66 -> 29.66 | 0.0004 -> 0.0016 | 0.2594 -> 0.2595 | 6.865 -> 6.865 | 0.02175 -> 0.02139 | 2.49 -> 2.49 |
| ss_cold | 28.74 -> 28.74 | 28.74 -> 28.74 | 0.0021 -> 0.0036 | 0.3341 -> 0.334 | 4.32 -> 4.32 | 0.1041 -> 0.104 | 2.33 -> 2.33 |
| ss_hot | 28.59 -> 28.58 | 28.58 -> 28.57 | 0.0062 -> 0.008 | 0.3009 -> 0.301 | 6.963 -> 6.963 | 0.03482 -> 0.03468 | 3.034 -> 3.035 |
| ff_hot | 29.56 -> 29.55 | 29.56 -> 29.55 | 0.0015 -> 0.002 | 0.1756 -> 0.1764 | 10.5 -> 10.5 | 0.1815 -> 0.1802 | 2.723 -> 2.724 |
<!-- end of moves -->

## Getting started

You need the machine's EDA tools: ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`, GNU make, Python 3.11, and `signoff`, the sign-off
command that judges every row (`signoff help`). Its last line is the verdict,
and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed is on the open list in `signoff/pending`.

Run the whole macro converting at the typical corner and print its figures:

```
python3 -m pip install "numpy>=1.26" "gdstk>=0.9" "klayout>=0.30" "matplotlib>=3.8" "pytest>=7" && make top
```

Run the tests, which build everything from source, run the unit tests and then
`signoff run` on each configuration in `signoff/` (this is what CI runs):

```
python3 -m pip install "numpy>=1.26" "gdstk>=0.9" "klayout>=0.30" "matplotlib>=3.8" "pytest>=7" && make ci
```


## Other runs

| command | what it does | record |
|---|---|---|
| `make gmid` | sweeps sg13_lv_nmos and sg13_lv_pmos into gm/ID tables under build/gmid | |
| `make trim` | the trim procedure on the transistors at one corner, with its fuse map | |
| `make level-check` | the top bench at -65 and -71 dBm at tt; the gains must agree within 0.1 dB | doc/records/level_check.txt |
| `make dead-core` | the iq, cmfb and mixer_noise benches in a copy whose bias core is held off; none may print its figure | doc/records/dead_core.txt |
| `make layout` | draws every leaf (LNA core, mixer, common-mode loop, bias core and trim mirror) into build/gds/ and extracts each with merged fingers into build/pex/, the netlists that every bench simulates (make ci runs it before the sign-off) | |
| `make layout-plot` | the pictures of the five drawn leaves | doc/plots/lna_core_layout.png, mixer_layout.png, cmfb_layout.png, bias_core_layout.png, trim_mirror_layout.png |
| `make crossings` | each block's shortest bench at twelve crossings of process, supply, temperature and passives on the drawn core, and a part whose in-deck trim must refuse | doc/records/crossings.txt |
| `make match-centre` | S11 at the four corners and the twelve crossings for each PCSNIM cap side, drawn and extracted in a copy | doc/records/match_centre.txt |
| `make model` | the model's block decks (bench/model_*.sp) and the top transient at one corner (CORNER=tt by default); prints gain_db, gain_transistor_db, gain_error_db and p1db_dbm with its two limits | |
| `make model-decks` | the model bench of 3c603cf, whose block decks were built in Python, against this commit's at the four corners, both stopped before the top transient | doc/records/model_decks.txt |
| `make p1db` | the top bench at tt from -65 dBm up past the transistors' 1 dB compression point | doc/records/p1db.txt |
| `make merged-check` | match, noise and top at the four corners on the merged extraction and on signoff's own | doc/records/merged_core.txt |
| `make sim-cost` | the top transient at tt timed beside the old deck, the settle at the four corners, and each loosening of its tolerances | doc/records/sim_cost.txt |
| `make pin-caps` | each LO pin's input capacitance, held on and held off, and the IF pair's, on the drawn mixer extracted at the four corners | doc/records/pin_caps.txt |
| `make noise-estimate` | the LNA's .noise and the mixer's noise estimate (switches held, scaled by pi/2) at each corner, cascaded into the front end's NF | doc/records/noise_cascade.txt |
| `make p1db-attempts` | the product and each P1dB design attempt (doc/records/p1db_attempt_N.patch) in a copy: the model and the rows at the four corners, 30 mismatch samples at tt, the noise cascade and the transistors' P1dB at tt | doc/records/p1db_attempts.txt |
| `make merged-areas` | top, match and noise at the four corners with each merged MOS keeping one finger's drain and source junctions, then with their sum over its fingers, as make layout now extracts | doc/records/merged_areas.txt |
| `make image-tone` | the top transient at tt with the RF at the image (1567.236 MHz, 383 f_IF); irr_db must read the sequences the other way round | doc/records/image_tone.txt |
| `make irr-transient` | the I/Q pair with the LO running over the 30 fixed-seed samples of the iq bench at tt; the worst irr_db of the 30 must agree with the iq bench's within 1 dB, each sample further apart listed | doc/records/irr_transient.txt |
| `make l2-core` | the L2 rows on the L1 drawn core at the four corners | doc/records/l2_core.txt |
| `make model-l2` | the model bench at L2 at the four corners, against the transistors | doc/records/model_l2.txt |
| `make crossings-l2` | the L2 match and noise benches at the twelve crossings, every leaf extracted | doc/records/crossings_bodlyn_l2_match_noise.txt |
| `make plot-bands` | S11 and LNA NF of both bands at tt over 1150 to 1650 MHz | doc/plots/bands.png |
| `make plots` | the datasheet's plots from runs at tt with every leaf extracted (match and noise at both bands, trim over 30 mismatch samples, top, model), the p1db record and the layout | doc/plots/ |

Records are rerun when the circuit they measure changes, and each names the
run that made it. Made with every leaf drawn and the junctions of merged
fingers summed: crossings.txt, merged_areas.txt, image_tone.txt,
irr_transient.txt, model_l2.txt and crossings_bodlyn_l2_match_noise.txt.
Made with every leaf drawn before the junctions were summed (each figure
0.06 dB or less off, merged_areas.txt gives the moves): noise_cascade.txt,
pin_caps.txt, level_check.txt, dead_core.txt, p1db.txt and l2_core.txt;
leaves_drawn.txt gives what drawing the last three leaves moved, and
mixer_drawn.txt the moves of the drawing before it. None of these was rerun
after the top bench's 1 pS shunts, which moved the ff_hot gain by 0.001 dB;
the CI run gives the current figures. sim_cost.txt holds the core-seconds of
each bench in a clean-clone CI run before L2 and one after, and a
clean-clone CI run of 5aecf77 held to two cores: 2355 s, every configuration
SIGNOFF PASS, well inside the 120 minute landing limit. The others are older.
match_centre.txt, merged_core.txt and p1db_attempts.txt are from the tree
before the mixer was drawn, with the schematic mixers and the 18.2 um tank
(the attempt patches hold that tank in their context). The rest of
sim_cost.txt and model_decks.txt are from before the PCSNIM cap and the vcas
resistor were changed. Those two run old decks that probe the mixer's
switches and capacitors by schematic names, which the drawn mixer no longer
has, and were not rerun.

The datasheet is doc/datasheet.md, the design review doc/design_review.rst and
the design notes doc/design_notes.md.

## Pins

| pin | direction | function |
|---|---|---|
| rf_p, rf_n | in | differential RF input, after the off-chip gate inductors |
| lo_ip, lo_in, lo_qp, lo_qn | in | rail-to-rail LO, 1571.328 MHz, Q lagging I by 90 degrees |
| if_ip, if_in, if_qp, if_qn | out | I and Q outputs at 4.092 MHz, common mode 0.805 vdd, 2 pF load each |
| t4 .. t0 | in | trim code, held at vdd for 1 or at vss for 0; code 13 is nominal |
| vdd_lna, vdd_mix, vdd_bias | supply | LNA alone (also the trim's test pin), mixers with their loops, bias core with the trim mirror |
| vss | supply | ground |

## Repository

| folder | contents |
|---|---|
| ip/ | one block a file: lna_core, lna, inductors, mixer, cmfb, bias_core, trim_mirror and the top bodlyn; the band-setting values of each band (band_l1.spice, band_l2.spice) and the band selection (band.spice) |
| layout/ | a drawing script for each leaf on the shared primitives of draw.py, the extraction with merged fingers (extract.py), the symmetry listing and the picture script; the GDS and the netlists go to build/ |
| bench/ | ngspice testbenches, the off-chip input network, the shared drive (drive.spice), the in-deck trim (trim_pins.spice, trim_control.spice) and the model's block decks |
| bodlyn/ | Python: gm/ID sweep, raw reader, tone measurement, image rejection (image.py), trim procedure, the chain's model (model.py) and its bench (model_bench.py), recorded runs, CI cost, plots |
| signoff/ | the configurations (the macro at L1, the macro at L2 and each of the five drawn leaves), the locked limits and the open list |
| tests/ | unit tests, test inputs (cases/) and planted faults (faults/) |
| doc/ | datasheet, design review, design notes and recorded runs |

## Trim

The tester holds RF and LO idle, sets code 13 with the part at 1.2 V and 27 C,
and reads the current of the vdd_lna pin, which feeds the LNA alone. It picks
the code that brings that current to 3.0 mA: ib = I_u (33 + code), so
code = 46 I_target / I_measured - 33, rounded. It then reads the current back
at that code and steps one code toward the target when the read-back is more
than half a step off, because the linear rule is about 2 % off near the ends
of the range. The code is fused once and kept at every supply. `bodlyn/trim.py`
holds the picker and writes the fuse map, and `bodlyn/trim_bench.py` runs the
procedure on the transistors. Every bench that holds the LNA runs the same
procedure inside its own deck before its analysis, so that each row judges the
part as fused.

There is no on-chip logic. The trim bits are pins, held at vdd or vss, so the
macro has no logic bench, no digital flow and no logic fault.
