# Bodlyn datasheet

Bodlyn is a GPS L1 receive front end for IHP SG13G2. It takes the 1575.42 MHz
carrier at a differential RF input and gives you I and Q outputs at a 4.092 MHz
low IF, converted with a 1571.328 MHz LO that you supply. A differential PCSNIM
cascode LNA drives two double-balanced Gilbert mixers, each with PMOS bleeding
and its own common-mode loop. A constant-gm bias core sets every current, and a
5-bit trim mirror lets you set the LNA bias once in production.

The wanted signal at the I/Q pins is I - jQ at +4.092 MHz; the image band,
which lands on the same IF, is I + jQ, and the section on image rejection
gives how far apart the pins hold them. An L2 variant receives 1227.60 MHz
with a 1223.508 MHz LO on the same drawn leaves, currents, trim code and IF,
with its own off-chip network and tank inductors (section L2 variant).

Every figure on this page is from ngspice on the kit's models, and each says
which netlist it was simulated on:

| netlist | meaning |
|---|---|
| extracted | every leaf the bench holds (LNA core, mixers, common-mode loops, bias core, trim mirror) drawn and extracted by `make layout` with its fingers merged; only the wiring between blocks keeps its estimated loads, since the macro is not assembled |
| schematic, core and mixers extracted | the LNA core and both mixers extracted, the loops, the bias core and the trim mirror from their schematics (records and plots made before those three were drawn) |
| schematic, core extracted | the LNA core extracted and every other block from its schematic (records and plots made before the mixer was drawn) |
| schematic | every block from its schematic with estimated wire loads |
| model | the Python model, with parameters from block runs at the same corner (extracted) |

## Pins

| pin | direction | function | capacitance |
|---|---|---|---|
| rf_p, rf_n | in | differential RF input, after the off-chip gate inductors | |
| lo_ip, lo_in, lo_qp, lo_qn | in | rail-to-rail LO at 1571.328 MHz, Q lagging I by 90 degrees | 58.4 fF held on, 42.4 fF held off |
| if_ip, if_in, if_qp, if_qn | out | I and Q outputs at 4.092 MHz, common mode 0.805 vdd | 80.7 fF each |
| t4 .. t0 | in | trim code, t4 the most significant bit, held at vdd for 1 and at vss for 0 | |
| vdd_lna | supply | LNA alone, and the test pin of the trim | |
| vdd_mix | supply | both mixers with their common-mode loops | |
| vdd_bias | supply | bias core and trim mirror | |
| vss | supply | ground | |

The capacitances are those of the drawn mixer (schematic, mixers extracted),
each the largest over the four corners, from `make pin-caps`
(doc/records/pin_caps.txt). An LO pin is measured at 1571.328 MHz while it
is held high, with its switches on, and while it is held low. The IF figure is
per pin to vss at 4.092 MHz with the pair driven differentially and the IF
load left off. The macro's netlist adds an estimated wire load of 30 fF on
each LO pin and 20 fF on each IF pin, which these figures leave out.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply, vdd_lna, vdd_mix and vdd_bias at one level | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| RF frequency, L1 (385 f_IF) | | 1575.42 | | MHz |
| LO frequency, L1 (384 f_IF) | | 1571.328 | | MHz |
| RF frequency, L2 variant (300 f_IF) | | 1227.60 | | MHz |
| LO frequency, L2 variant (299 f_IF) | | 1223.508 | | MHz |
| IF frequency | | 4.092 | | MHz |
| IF load, each output to vss | | 2 | | pF |
| trim code | 0 | 13 | 31 | |

The sign-off corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C),
ss_hot (ss, 1.08 V, 85 C) and ff_hot (ff, 1.32 V, 85 C). Resistors and
capacitors are at wcs in both slow corners and at bcs in ff_hot.

## Using the macro

### Supplies

Tie vdd_lna, vdd_mix and vdd_bias to one supply in the application. They are
separate pins so that a tester can read each block's current, and vdd_lna
feeds nothing but the LNA, which is what makes the trim possible.

### RF input

The input match is off-chip. You provide the gate inductors, the balun and the
DC blocks (Q of about 30), with one fixed set of values for every corner. The
LNA is centred for a loaded input Q of about 1.5, which keeps S11 under -10 dB
with the MIM and gate capacitance spread. The conversion gain below is referred
to the differential voltage at rf_p and rf_n.

### LO drive

Drive each LO pin with a rail-to-rail square wave from 0 to vdd with a 50 %
duty cycle and edges of about 60 ps, through 50 ohm. lo_in and lo_qn are the
complements of lo_ip and lo_qp, and the Q pair lags the I pair by 90 degrees.
The LO power comes from your driver, not from the macro.

Your driver must charge each LO pin's capacitance, up to 58.4 fF with the
switches on, from 0 to 1.2 V once every cycle of 1571.328 MHz. That is a
charge of C V = 58.4 fF x 1.2 V = 70 fC a cycle and a power of
C V^2 f = 58.4 fF x (1.2 V)^2 x 1571.328 MHz = 132 uW a pin, or 0.53 mW for
the four pins, before the wire load.

### IF load

Each IF output is specified into 2 pF to vss and nothing else. The common-mode
loops hold every output at 0.805 vdd, so a DC-coupled load must not draw
current from it. The mixer switches keep at least 0.15 V of headroom at that
level with the IF swing of a -65 dBm input. Because the LO sits below the RF,
the Q output leads the I output by 90 degrees.

### Trim

The trim bits are pins, held at vdd or vss, and there is no on-chip logic, so
the macro has no logic bench, no logic flow and no logic fault. The LNA bias
current is ib = I_u (33 + code), so code 13 gives 46 units. By that rule the
codes 0 to 31 correct a part from 28 % low to 39 % high. On the transistors at
tt the curve bends a little at both ends (2.22 mA at code 0 and 4.13 mA at
code 31, see the trim curve below), which leaves 27 % low to 36 % high.

A production tester trims each part once at 27 C and 1.2 V, with RF and LO
idle, as follows:

1. Set code 13 and read the current of the vdd_lna pin.
2. Pick code = round(46 x 3.0 mA / I13 - 33). Reject the part when the code
   falls outside 0 to 31.
3. Set that code and read the vdd_lna current back.
4. When the read-back is more than half a step (I / (33 + code) / 2) from
   3.0 mA, step one code toward the target and read again. The linear rule is
   about 2 % off near the ends of the range, so the read-back decides.
5. Reject the part when the final current is more than one step (1/46) from
   3.0 mA. Otherwise fuse the code, which is then held at every supply and
   temperature.

bodlyn/trim.py holds the picker and the step and writes the fuse map, and
bodlyn/trim_bench.py runs the same procedure on the transistors (`make trim`).
Every testbench that holds the LNA runs it inside its own deck before its
analysis, so each figure below is for a part as fused. A typical part fuses
code 12, a slow one about code 19 and a fast one about code 6.

## Performance

The figures in this section are from the clean-clone CI run of commit f0293d8 (`bash
.ci/run`, which runs `signoff run` on every configuration in signoff/),
except where a row names a make target, whose record is in doc/records, or
names an earlier run. A row's bench is the one that signoff runs for it, and
you can repeat one at a corner with `signoff sim signoff/bodlyn.toml BENCH
--corner CORNER`. RF is driven at -65 dBm available from 50 ohm through the
fixed off-chip network.

### At typical

tt, 1.2 V, 27 C.

| figure | value | netlist | bench |
|---|---|---|---|
| fused trim code | 12 | extracted | top, match, noise |
| conversion gain, pins to I and to Q, differential | 29.61 dB | extracted | top |
| S11 at 1575.42 MHz | -33.7 dB | extracted | match |
| LNA noise figure, 50 ohm source at 290 K, tank as output | 1.52 dB | extracted | noise |
| M1 Vds at the fused code | 0.458 V | extracted | match |
| switch Vth - Vgd of a held switch over the IF swing | 0.260 V | extracted | top |
| total power with the LO running | 6.87 mW | extracted | top |
| supply currents, vdd_lna / vdd_mix / vdd_bias | 2.972 / 2.502 / 0.248 mA | extracted | top |
| LNA current at code 13, 1.08 / 1.2 / 1.32 V | 2.972 / 3.034 / 3.084 mA | extracted | trim |
| I/Q gain imbalance, worst of 30 mismatch samples | 0.20 dB | extracted | iq |
| mixer AC gain at 4.092 MHz, switches held, 30 mismatch samples | 20.9 to 21.3 dB | extracted | iq |
| common-mode loop phase margin, unity gain | 58.9 deg, 3.8 MHz | extracted | cmfb |
| IF common mode | 0.967 V (0.806 vdd) | extracted | cmfb |
| IF common-mode error, worst of 30 mismatch samples | 7.2 mV | extracted | cmfb |
| IF common mode 380 to 480 ns after a 0.39 V common-mode kick, distance from its operating point | 0.017 mV | extracted | cmfb |
| bias core running after a 10 us supply ramp | at the ramp's end | extracted | startup |
| mixer noise at the tank, input-referred, estimate (see below) | 7.34 nV/rtHz | extracted | mixer_noise (make noise-estimate) |
| noise figure of the front end, one channel, LNA with the mixer estimate | 2.49 dB | model | noise, mixer_noise (make noise-estimate) |
| conversion gain, model | 29.59 dB | model | model |
| conversion gain, model against transistors | 0.022 dB apart | model | model |
| I/Q gain imbalance, model, mean plus 3 sigma of 30 mismatch samples | 0.24 dB | model | model |
| input 1 dB compression point, model | -41.4 dBm | model | model |
| input 1 dB compression point, transistors | -43.15 dBm | extracted | top (make p1db) |
| image rejection at the I/Q pins, I - jQ over I + jQ at +4.092 MHz | 74.2 dB | extracted | top |
| image rejection, worst of 30 mismatch samples, switches held | 35.1 dB | extracted | iq |

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the mixer noise is an estimate. It comes from .noise on one
mixer with its switches held and driven from the tank's real part. The held
mixer's noise floor at the tank (4.67 nV/rtHz at tt, read at 300 MHz, where
neither flicker nor the gate feed counts) is scaled by pi/2 to the switching
mixer. The front-end noise figure cascades the LNA's own, from .noise, with
that estimate for one channel, at the 290 K convention of the noise bench.
doc/records/noise_cascade.txt holds the run at each corner, made with every
leaf extracted.

The transistor P1dB is from `make p1db` (doc/records/p1db.txt), run with every
leaf drawn before the merged devices' junctions were summed over their
fingers; its top bench gave 29.66 dB at -65 dBm at tt, 0.05 dB over the CI
run's 29.61 dB.

### At the worst corner

Each figure is the worst over the sign-off corners, or over 30 fixed-seed
mismatch samples at tt where the row says so.

| figure | limit | worst | where | netlist | bench |
|---|---|---|---|---|---|
| conversion gain, pins to I, differential | at least 24 dB | 28.52 dB | ss_hot | extracted | top |
| lesser of I and Q conversion gain | at least 24 dB | 28.51 dB | ss_hot | extracted | top |
| LNA noise figure at 1575.42 MHz | at most 3.8 dB | 1.71 dB | ff_hot | extracted | noise |
| LNA noise figure, drawn core on its own | at most 3.8 dB | 1.71 dB | ff_hot | extracted | noise (lna_core.toml) |
| S11 at 1575.42 MHz | at most -10 dB | -24.4 dB | ss_hot | extracted | match |
| I/Q gain imbalance, 30 mismatch samples | at most 0.5 dB | 0.20 dB | tt, sample 20 | extracted | iq |
| LNA current after trim, distance from 3.0 mA | at most 5 % | 2.94 % | tt, 1.08 V | extracted | trim |
| LNA current after trim, 30 mismatch samples | at most 5 % | 3.09 % | tt, 1.08 V, sample 21 | extracted | trim |
| LNA current before trim, code 13, distance from 3.0 mA (reported) | no limit | up to 18.5 % | the four corners, 27 C | extracted | trim |
| fused code held at 1.08 and 1.32 V against 1.2 V | at most 2.5 % | 2.39 % | ff_hot | extracted | trim |
| bias core running after a 10 us supply ramp | at most 2 us | at the ramp's end | every corner | extracted | startup |
| total power, at typical | at most 9 mW | 6.87 mW | tt | extracted | top |
| common-mode loop phase margin | at least 45 deg | 57.5 deg | ff_hot | extracted | cmfb |
| M1 Vds at the fused code | at least 0.3 V | 0.325 V | ss_cold | extracted | match |
| switch Vth - Vgd over the IF swing | at least 0.15 V | 0.177 V | ff_hot | extracted | top |
| IF common-mode error, 30 mismatch samples | at most 24 mV | 7.2 mV | tt, sample 20 | extracted | cmfb |
| IF common mode after a common-mode kick | at most 0.5 mV | 0.028 mV | ss_cold | extracted | cmfb |
| model against transistors on conversion gain | at most 1 dB | 0.179 dB | ff_hot | model | model |
| input 1 dB compression point (stretch, unmet) | at least -25 dBm | -41.36 dBm | tt | model | model |
| noise figure of the front end with the mixer estimate (no limit) | | 3.04 dB | ss_hot | model | make noise-estimate |
| image rejection at the I/Q pins (the project's own row) | at least 35 dB | 66.1 dB | ss_hot | extracted | top |
| image rejection, 30 mismatch samples (the project's own row) | at least 35 dB | 35.14 dB | tt, sample 20 | extracted | iq |

The top bench at each corner, after the in-deck trim:

| corner | I gain (dB) | Q gain (dB) | power (mW) | vdd_lna (mA) | vdd_mix (mA) | vdd_bias (mA) | fused code | switch margin (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 29.61 | 29.61 | 6.87 | 2.972 | 2.502 | 0.248 | 12 | 0.260 |
| ss_cold | 28.68 | 28.68 | 4.32 | 2.221 | 1.602 | 0.177 | 19 | 0.334 |
| ss_hot | 28.52 | 28.51 | 6.96 | 3.631 | 2.528 | 0.288 | 19 | 0.301 |
| ff_hot | 29.50 | 29.50 | 10.50 | 3.980 | 3.645 | 0.331 | 6 | 0.177 |

The model beside the transistors at each corner, from the same run:

| corner | model gain (dB) | transistor gain (dB) | apart (dB) | model P1dB (dBm) | model I/Q imbalance, mean + 3 sigma (dB) |
|---|---|---|---|---|---|
| tt | 29.59 | 29.61 | 0.022 | -41.36 | 0.24 |
| ss_cold | 28.79 | 28.68 | 0.104 | -39.90 | 0.35 |
| ss_hot | 28.55 | 28.52 | 0.033 | -40.95 | 0.18 |
| ff_hot | 29.32 | 29.50 | 0.179 | -40.85 | 0.17 |

The power limit applies at typical. At ff_hot the supply is 1.32 V and the
constant-gm currents rise with temperature, which is why that corner draws
10.5 mW.

### Compression

The input 1 dB compression point is -41.4 dBm at tt on the model (CI run of
commit f0293d8). On the transistors it is -43.15 dBm at tt, from the top
bench swept by `make p1db` (doc/records/p1db.txt). The specification's stretch row asks for -25 dBm,
which this design does not reach, and the row stays in signoff/pending as
unmet. Three design attempts (a degenerated transconductor, gain moved from
the tank to R_L, and both at 26 dB) were run before the mixer was drawn, with
the schematic mixers and the 18.2 um tank cap (`make p1db-attempts`,
doc/records/p1db_attempts.txt). They reach about -39.5 dBm on the model and
-40.5 to -41.5 dBm on the transistors at tt, each by giving up about as much
conversion gain, and each raises the front end's cascaded NF by 0.7 to
1.3 dB, so none is kept. The best of them, taken at its worst corner, is
-39.40 dBm on the model (attempt 2). With 24 dB or more of gain from the
pins, a -25 dBm input would also need more IF swing than a 1.08 V supply
gives.

The model also takes the IF's own clipping from its load deck. Opposite DC
currents are stepped into the IF pins with the LO running, and the clipping
level is the R_IF line's amplitude where the fundamental of a sine on that
static curve falls 1 dB under the line. The model's P1dB is the lesser of its
cubic point and the input level at which its own IF reaches that level. At
every corner the model's IF stays under the clipping level at every input
level, so the cubic point sets the model's P1dB everywhere (model, CI run of
commit f0293d8). In the CI run of commit e7bcc14 the model's IF peaked at
0.45 to 0.55 V differential before the cubic term folded it.

| corner | IF clipping level, I (mV peak differential) | cubic point (dBm) | IF limit (dBm) | model P1dB (dBm) |
|---|---|---|---|---|
| tt | 921 | -41.36 | not reached | -41.36 |
| ss_cold | 1162 | -39.90 | not reached | -39.90 |
| ss_hot | 994 | -40.95 | not reached | -40.95 |
| ff_hot | 657 | -40.85 | not reached | -40.85 |

## Image rejection

Bodlyn converts to a low IF, so the image band around 1567.236 MHz
(383 f_IF, 4.092 MHz under the LO) lands on the same 4.092 MHz as the wanted
signal, and only the I/Q pair tells them apart. The LO sits below the RF and
Q's LO runs a quarter period after I's, so the Q output leads the I output
by 90 degrees and the wanted signal is the sequence I - jQ at +4.092 MHz; the
image is I + jQ. bodlyn/image.py states this once and gives
irr_db = 20 log10(|W| / |U|), W and U the DFTs over one IF period at
+4.092 MHz of I - jQ and of I + jQ. Both rows below are the project's own, at
the specification's way of judging: every corner, and 30 fixed-seed mismatch
samples where matching decides.

| figure | limit | L1 | L2 | where | netlist | bench |
|---|---|---|---|---|---|---|
| image rejection at the pins, top transient | at least 35 dB | 74.2 dB | 78.5 dB | tt | extracted | top |
| | | 70.6 dB | 75.4 dB | ss_cold | extracted | top |
| | | 66.1 dB | 70.4 dB | ss_hot | extracted | top |
| | | 75.8 dB | 77.9 dB | ff_hot | extracted | top |
| image rejection, worst of 30 mismatch samples at tt | at least 35 dB | 35.14 dB | 35.99 dB | sample 20 | extracted | iq |

The figures are from the CI run of commit f0293d8. Without mismatch the
figure is 66 dB or more at every corner; what sets that residue was not
analysed. Over mismatch, the iq bench gives each
channel's complex gain from the RF input at the band to its IF load with the
switches held, and the image rejection follows from Q's gain and phase error
against jI. The worst of 30 samples, sample 20, has Q 0.27 dB and 0.88 deg
off, which gives 35.14 dB at L1, 0.14 dB over the limit.

Two records back the rows (doc/records, every leaf extracted):

- `make image-tone` (image_tone.txt): the top transient at tt with the RF at
  the image, 1567.236 MHz. irr_db reads -71.80 dB, the two sequences the
  other way round, and the top post step prints no gain figure, because the
  tone is not at the band.
- `make irr-transient` (irr_transient.txt): the same 30 samples with the LO
  running, one transient each. The worst of the 30 agrees with the held
  bench: 35.14 dB held and 35.15 dB running, both at sample 20. Of the 30
  samples, 18 lie more than 1 dB apart between the two benches, up to
  10.09 dB at a held 59.91 dB; among the samples under 45 dB the widest gap
  is 1.14 dB. The likely cause is the running switches' threshold
  mismatch, which moves their switching instants and which held switches
  cannot show; no run has separated it. These misses stay listed in
  signoff/pending.

The image band is only as far down as these figures at the pins: a complex
IF filter, which would reject it further before the converter, is not part of
this macro.

## L2 variant

The L2 variant receives the GPS L2 carrier, 1227.60 MHz (300 f_IF), with a
1223.508 MHz LO (299 f_IF), and gives the same 4.092 MHz IF. Every drawn leaf,
every current, the trim code and the IF are those of L1. Only the band-setting
parts change, and each band's values are in one file (ip/band_l1.spice,
ip/band_l2.spice). The drive file bench/drive.spice is the one source of the
band: every deck prints frf and flo and runs its AC and noise analyses at
them, the inductor model and the network take their centre frequency from it,
and the top post step and the model print no figure unless frf is 300 or 385
f_IF. signoff/bodlyn_l2.toml signs the variant off.

| part | L1 | L2 | where |
|---|---|---|---|
| tank inductor Ld, each side, Q 10 at the band | 8 nH | 13.2 nH | on chip |
| tank MIM across the pair, square side | 17.8 um | 17.8 um | on chip |
| de-Q rppd across the tank (length) | 10.2 um | 13.1 um | on chip |
| off-chip gate inductor Lg, Q 30 | 28 nH | 44 nH | off chip |
| lattice balun, 50 to 200 ohm, L and C | 10.10 nH, 1.010 pF | 12.96 nH, 1.296 pF | off chip |
| source inductor Ls | 2.4 nH | 2.4 nH | on chip |

The L2 tank keeps the L1 MIM and grows Ld by the square of the band ratio, and
the longer rppd keeps the tank Q near 4.6. The L2 gate inductor is one fixed
value for every corner: the L1 loop scaled to the band gives 47.7 nH, which
put the match at 1180 MHz, and 44 nH gives the least worst S11 over the four
corners. The L2 core is the L1 drawn core: doc/records/l2_core.txt
(`make l2-core`) shows every L2 row met on it, so no L2 core is drawn.

| figure | limit | L2 worst | where | L2 at tt | netlist | bench |
|---|---|---|---|---|---|---|
| lesser of I and Q conversion gain | at least 24 dB | 31.54 dB | ss_hot | 32.57 dB | extracted | top |
| conversion gain, pins to I | at least 24 dB | 31.54 dB | ss_hot | 32.57 dB | extracted | top |
| LNA noise figure at 1227.60 MHz | at most 3.8 dB | 1.69 dB | ff_hot | 1.47 dB | extracted | noise |
| S11 at 1227.60 MHz | at most -10 dB | -22.2 dB | ss_hot | -28.3 dB | extracted | match |
| total power, at typical | at most 9 mW | 6.90 mW | tt | 6.90 mW | extracted | top |
| M1 Vds at the fused code | at least 0.3 V | 0.324 V | ss_cold | 0.458 V | extracted | match |
| switch Vth - Vgd over the IF swing | at least 0.15 V | 0.167 V | ff_hot | 0.250 V | extracted | top |
| image rejection at the pins | at least 35 dB | 70.4 dB | ss_hot | 78.5 dB | extracted | top |
| image rejection, 30 mismatch samples | at least 35 dB | 35.99 dB | tt, sample 20 | | extracted | iq |
| model against transistors on conversion gain | at most 1 dB | 0.171 dB | ff_hot | 0.037 dB | model | make model-l2 |

The figures are from the CI run of commit f0293d8, except the model's agreement,
which is from doc/records/model_l2.txt (`make model-l2`, every leaf
extracted, run before the top bench's 1 pS shunts were added). The limits are
those of the L1 rows. L2 has about 3 dB more gain than L1, 2.4 dB of it in the LNA,
whose tank impedance at the same tank Q grows with omega Ld (102 ohm against
79 ohm), and so about 4 dB less input compression on the model (-45.8 dBm at
tt against -41.4 dBm). On the twelve crossings of
process, supply, temperature and passives, the L2 match and noise benches
keep S11 at -20.0 dB or under (ss_bcs) and NF at 1.70 dB or under
(doc/records/crossings_bodlyn_l2_match_noise.txt, `make crossings-l2`, every
leaf extracted).

## Python model

bodlyn/model.py models the chain one stage at a time: the LNA's voltage gain
from the pins to the tank, the divider from the tank onto the mixer gate, the
mixer's switched conversion gain ((2/pi) gm R_L with the loss of finite LO
edges and the IF pole of R_L with 2 pF), the noise cascade, each stage's
third-order compression and the I/Q error. The model bench (`make model`, or
`signoff sim signoff/bodlyn.toml model --corner CORNER`) trims the part, takes
every parameter from block runs at that corner and writes them to
parameters.json in its run folder. Beside the block runs it runs the top
transient at the same drive for the transistor side, four ngspice runs at a
time, one thread each. Its block runs are plain decks in bench/ on the drive of
bench/drive.spice, which the top bench shares: the LNA alone (model_lna.sp),
one mixer with the LO held (model_mixer.sp), the switching quad with the LO
running (model_switching.sp), the IF load and its clipping with the LO running
(model_load.sp), and the iq bench over the same 30 fixed mismatch seeds. Each
deck trims the part in the deck, prints the drive it ran at and measures
nothing from a part that the trim refused or whose blocks draw under half
their typical current.

The divider is the ratio of each mixer's gate phasor to the tank phasor in
the AC run of model_lna.sp. That run holds Cc, the gate's own and Miller
capacitance, R_b and the wiring, so no device value is read.

At tt the stages are an LNA gain of 14.29 dB from the pins to the tank, a
divider of -0.64 dB onto the gate, and a mixer gain of 15.95 dB on I
(2.82 mS effective transconductance into 3514 ohm a side, -0.15 dB of IF
pole, +0.10 dB LO-edge term) and 15.95 dB on Q (model, CI run of commit
f0293d8).

## Plots

Each plot is made by `make plots` (bodlyn/plots.py, with matplotlib, which
.ci/run installs) from the runs named in its caption, which go to build/plots.
Every plot in this section was made with every leaf drawn and extracted by
`make plots` (its trim run with -j 3) on commit f0293d8, with the model
bench's deck writing of the commit after it, which gives the same decks. Its
runs printed the same figures at tt as the CI run of f0293d8 (S11 -33.67 dB,
NF 1.524 dB, gain 29.61 dB, fused code 12; at L2 S11 -28.29 dB and NF
1.466 dB). The layout pictures are those of `make layout-plot`.

![S11 and noise figure](plots/match_noise.png)

S11 and LNA noise figure against frequency at tt, every leaf extracted. The runs are `signoff sim signoff/bodlyn.toml match noise --corner
tt --out build/plots/match_noise`, and each bench's own deck from that run is
then rerun in ngspice with its spot frequency swept from 1.40 to 1.75 GHz. The
script fails when a swept curve misses the run's printed figure at 1575.42 MHz
by more than 0.3 dB. The dashed lines are the limits. S11 stays under -12 dB
over the whole span. Its minimum (about -37 dB) lies near 1.56 GHz, a little
below the carrier at tt, because the PCSNIM cap is sized for the least worst
S11 over the corners and the crossings (doc/records/match_centre.txt) rather
than for tt alone. The noise figure is 1.5 to 1.7 dB over the span.

![S11 and NF of both bands](plots/bands.png)

S11 and LNA noise figure at tt over 1150 to 1650 MHz for each band, every
leaf extracted, each with its own band file (network and tank). The runs are
`signoff sim signoff/bodlyn.toml match noise --corner tt --out
build/plots/match_noise` and the same on signoff/bodlyn_l2.toml into
build/plots/match_noise_l2, swept as above; the script fails when a swept
curve misses its run's printed figure at its band by more than 0.3 dB (L2's
S11 -28.22 dB swept against -28.29 dB printed). The dotted lines mark
1227.60 and 1575.42 MHz. In the swept runs, L1's S11 is under -10 dB from
1.36 GHz to the span's upper end and L2's from the span's lower end to
1.45 GHz, and the NF stays under 2.4 dB (L1) and 2.7 dB (L2) over the whole
span.

![Trim over mismatch](plots/trim_mismatch.png)

LNA current before trim (code 13) and after trim (fused code) for 30
fixed-seed mismatch samples at tt and 27 C, every leaf extracted,
against 3.0 mA and its 5 % band. The bars show the trimmed current from 1.08
to 1.32 V. The run is `signoff sim signoff/bodlyn.toml trim --corner tt
--samples 30 -j 3 --out build/plots/trim`.

![Trim curve](plots/trim_curve.png)

LNA current against trim code at tt, 1.2 V and 27 C, every leaf extracted,
on the kit header and cells of the same trim run at tt, beside the
linear rule that the picker applies from code 13.

![IF outputs](plots/if_waveforms.png)

Differential I and Q outputs over one IF period at the end of the top
transient at tt, -65 dBm, every leaf extracted. The outputs are
30 mV peak for 0.94 mV peak at the pins, and Q leads I by 90 degrees. The run is
`signoff sim signoff/bodlyn.toml top --corner tt --out build/plots/top`.

![Gain against input level](plots/gain_level.png)

Conversion gain against the available RF input level at tt. The line is the
model, drawn to 6 dB of compression, with its parameters from the run
`signoff sim signoff/bodlyn.toml model --corner tt --out build/plots/model`
of `make plots`. The points are the transistors, every leaf extracted, from
the top bench
swept by `make p1db` (doc/records/p1db.txt).

## Budgets against the simulation

The last column is the worst corner of the CI run of commit f0293d8, or the
bench or record named.

| figure | line | budget | simulated |
|---|---|---|---|
| conversion gain | total, pins to I | 28 dB worst, 32 dB tt | 28.52 dB ss_hot, 29.61 dB tt |
| LNA NF | cascade | 2.7 dB at ss_hot | 1.70 dB ss_hot, 1.71 dB ff_hot |
| front-end NF | LNA with the mixer estimate | | 3.04 dB ss_hot, 2.49 dB tt (make noise-estimate) |
| S11 | | -20 dB tt, -12 dB worst | -33.7 dB tt, -24.4 dB ss_hot; -24.7 dB worst of the twelve crossings (ss_bcs, make crossings, every leaf drawn) |
| I/Q imbalance | | sigma 0.15 dB | sigma 0.077 dB, worst of 30 0.20 dB |
| trim | half step at nominal | 1.1 % (1.3 % at +20 % untrimmed) | step 1/46 |
| | fused code held from 1.08 to 1.32 V | 2.5 % | 2.39 % ff_hot |
| | over 30 mismatch samples at tt | 4.3 % | 3.09 % worst |
| start-up | | 0.5 us | at the ramp's end, every corner |
| power at tt | LNA 3.0, mixers 2.4, loops 0.15, bias and trim 0.2 mA | 6.9 mW | 6.87 mW |
| common-mode loop | unity gain 3 to 10 MHz | 60 deg tt | 58.9 deg tt, 57.5 deg ff_hot |
| headroom, ss_cold 1.08 V | M1 Vds at the fused code 19 | 0.3 V | 0.325 V |
| switch headroom | Vth - Vgd of a held switch over the IF swing | 0.15 V | 0.177 V ff_hot |
| | common-mode error, worst of 30 at tt | within the 26 mV that ff_hot leaves | 7.2 mV |
| P1dB (model, stretch) | IF swing at compression over the gain | about -45 dBm tt | -41.4 dBm model tt |

The trim reads the LNA's own current at the vdd_lna pin, so no replica error
enters its budget. The half step, the supply line and the mirror's step error
under mismatch add to 1.3 + 2.5 + 0.5 = 4.3 % against the 5 % limit.

## Layout of the LNA core

![LNA core layout](plots/lna_core_layout.png)

The drawn LNA core is 100.2 um x 17.9 um (1790 um2) and carries 164 fF of
extracted wiring capacitance. The input pair is one row in the order ABBA BAAB
with a dummy at each end, so both sides share one centroid. The PCSNIM
capacitors are placed at the two ends, the gate feeds under the row, and MB
with its cascode under the row's centre, inside a ptap ring on vss. The picture
is made by `make layout-plot` from the GDS that `make layout` draws.

## Layout of the mixer

![Mixer layout](plots/mixer_layout.png)

One mixer cell, placed as I and as Q, is drawn 67.9 um x 76.2 um (5172 um2) and carries 287 fF of
extracted wiring capacitance. From the bottom up it holds the two Cc capacitors,
mirror images about the cell's axis with the RF inputs entering at mirror
positions; the transconductor row, xm_p and xm_n in the order ABBA with dummies
at both ends and the replica strings at its centre; the tails' own channel; the
switch quad as one row in the order xs1 xs2 xs3 xs4 xs4 xs3 xs2 xs1, so that
each switch and each LO phase shares one centroid, with its gates contacted
from the top between the shielded LO and IF pairs; the bleed PMOS in the order
ABBA in one n-well; and the R_L pair interdigitated as ABBA. The R_b feeds run
in two mirrored columns of twelve 40 um segments at the sides. Each tail carries
17.8 to 17.9 fF and each LO pin 10.8 fF of wiring, the two sides within 0.11 fF of each other.
The picture is made by `make layout-plot` from the GDS that `make layout` draws,
and `python3 layout/symmetry.py build/pex/mixer.spice` lists the couplings that
differ between the p and n sides.

## Layout of the common-mode loop

![Common-mode loop layout](plots/cmfb_layout.png)

One loop cell, placed beside each mixer, is drawn 169.8 um x 64.5 um
(10943 um2) and carries 366 fF of extracted wiring capacitance. Every resistor
is one 10 kOhm rppd unit in a single row of 67: a dummy at each end, the
20-unit reference divider, the two 13-unit sense strings alternating p and n
unit by unit, and the 19-unit string from sense to vss. Under the row sit the
error pair xma/xmb as two 1 um x 8 um units a side in the order ABBA with
dummies, the PMOS mirror xpa/xpb between dummies in its own n-well with the
followers xmf and xmfr on either side, and the 17 ib mirror units in one row
(BDTBRRRDDBRDBDTRB), in which every device has its centroid on the row's
centre. The 5.5 pF compensation MIM is placed beside the amplifier. The nets
amp, ref, tail and sense are labelled, and the cmfb bench reads the first
three.

## Layout of the bias core

![Bias core layout](plots/bias_core_layout.png)

The bias core is drawn 177.5 um x 45.2 um (8015 um2) and carries 384 fF of
extracted wiring capacitance. The eleven PMOS sources (36 um / 3 um units) are
one row in the order DIRQEABCFQRID with xm4 at its centre and the two-unit
sources centred on it. The K = 4 pair is one row DBBABBD, so xm1's unit sits
among xm2's four on one centroid. R_s lies between two dummies, and xrv is
drawn straight along the PMOS row, because Magic extracts a folded rppd as one
straight resistor about 6 % long. The regulated cascode, xmv and the start-up
devices are placed beside the K row, apart from the matched rows. The nets vn,
vp, g, x and s are labelled, which the benches' .nodeset lines reach.

## Layout of the trim mirror

![Trim mirror layout](plots/trim_mirror_layout.png)

The trim mirror is drawn 179.9 um x 100.4 um (18069 um2) and carries 2129 fF
of extracted wiring capacitance. Its 84 unit stacks (switch, 0.5 um / 4 um
mirror unit and cascode, one column each) fill an array of 3 tiers by 29
columns between dummy columns. Each leg (the 20 reference units, the fixed 33
and the bits of 1 to 16 units) has its centroid on the array's centre in both
directions, so every code still steps by one unit under a linear gradient.
Above the array, the PMOS output is four rows of ODOODOODOODOODO (xmpd on D,
xmpo on O, 1:2) between dummies. The merged extraction folds the 252 stack
units, the 120 PMOS fingers and the dummies into 28 instances.

## Block summary

| block | current at tt | main sizes |
|---|---|---|
| LNA | 1.5 mA a side | input pair 4 x 32 um / 0.13 um a side, gm/ID 12.5, drawn in common centroid; Ls 2.4 nH, Ld 8 nH, Cex 115 fF |
| mixer, each | 1.22 mA | transconductor 16 um / 0.26 um, gm/ID 7; switches 18 um / 0.13 um; R_L 4.4 kohm; bleed about 530 uA a side |
| common-mode loop, each | 34 uA from vdd_mix | senses 0.745 of the IF common mode against 0.6 vdd, shared-tail pair, NMOS follower to vbp, 5.5 pF |
| bias core | 111 uA from vdd_bias | beta multiplier K = 4, R_s 6.8 kohm, 10 uA a branch; vcas 1.03 V |
| trim mirror | ib 92 uA at code 13 | units of 1 uA at L 4 um, PMOS 1:2 |

The currents are from the CI run of commit f0293d8 at tt, every leaf
extracted: the LNA from the top bench, and the mixer, its loop and the bias
core from the cmfb bench. vcas (1.03 V) is the top bench's operating point.
No bench of that run prints the bleed current or the trim mirror's ib, so
those two are kept from earlier runs, made before the mixer was drawn, and
were not rerun.
