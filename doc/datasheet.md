# Bodlyn datasheet

Bodlyn converts the GPS L1 carrier at 1575.42 MHz to a 4.092 MHz low IF in
quadrature. Every figure below is from a simulation in ngspice on the IHP
SG13G2 kit's models. The LNA core (input pair, PCSNIM capacitors, bias mirror
and gate feeds) is drawn and extracted, and the other blocks are schematics
with estimated wire loads, so a figure from a bench that holds the LNA is
marked "schematic, core extracted". The Python model is not built yet, so no
figure is a model figure. The row figures at every corner are in the README's
results table, from the sign-off run named there.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply, vdd_lna, vdd_mix, vdd_bias | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| RF frequency | | 1575.42 | | MHz |
| LO frequency, rail-to-rail, 50 ohm source, 60 ps edges | | 1571.328 | | MHz |
| IF frequency | | 4.092 | | MHz |
| IF load, each output to vss | | 2 | | pF |
| trim code (ib = I_u (33 + code)) | 0 | 13 | 31 | |

The sign-off corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors
and capacitors wcs), ss_hot (ss, 1.08 V, 85 C, wcs) and ff_hot (ff, 1.32 V,
85 C, bcs).

## Typical performance

Schematic with the core extracted, tt, 1.2 V, 27 C, RF at -65 dBm available
from 50 ohm through the fixed off-chip network. Each bench that holds the LNA
first trims the part in its own deck (code 13 at tt). Run: `signoff sim
signoff/bodlyn.toml BENCH --corner tt` for each bench named, on the tree of the
README's run.

| figure | value | bench |
|---|---|---|
| fused trim code | 13 | top, match, noise (in-deck trim) |
| conversion gain, pins to I and to Q, differential | 30.21 dB | top |
| S11 at 1575.42 MHz | -22.8 dB | match |
| LNA noise figure, 50 ohm source at 290 K, tank as output | 1.53 dB | noise |
| M1 Vds at the fused code | 0.434 V | match |
| I/Q gain imbalance, worst of 30 mismatch samples | 0.18 dB | iq (schematic) |
| mixer AC gain at 4.092 MHz, switches held, over 30 mismatch samples | 21.0 to 21.3 dB | iq (schematic) |
| common-mode loop phase margin, unity gain | 60.3 deg, 3.9 MHz | cmfb (schematic) |
| IF common mode | 0.967 V (0.806 vdd) | cmfb (schematic) |
| IF common-mode error, worst of 30 mismatch samples | 4.9 mV | cmfb (schematic) |
| switch Vth - Vgd of a held switch over the IF swing | 0.260 V | top |
| bias core running after a 10 us supply ramp | at the ramp's end | startup (schematic) |
| LNA current at code 13, 1.08 / 1.2 / 1.32 V | 2.972 / 3.031 / 3.080 mA | trim |
| total power with the LO running | 6.94 mW | top |

The mixer's noise is not given yet. ngspice has no periodic noise analysis, so
it will be an estimate from .noise with the switches held, and will be marked
as such.

![S11 and noise figure](plots/match_noise.png)

![IF outputs](plots/if_waveforms.png)

These two plots and the trim curve below are from the first cut, before the
core was drawn and the IF common mode moved. They were made by `make plots`
(bodlyn/plots.py) from schematic runs at tt: the match and noise benches swept
from 1.40 to 1.75 GHz, the trim bench at eight codes and three process
corners, and the top transient at tt. They are not remade yet, which
signoff/pending lists.

![LNA core layout](plots/lna_core_layout.png)

The drawn LNA core is 100.2 um x 17.9 um (1790 um2) and carries 164 fF of
extracted wiring capacitance. The input pair is one row in the order ABBA BAAB
with a dummy at each end, so both sides share one centroid. The PCSNIM
capacitors sit at the two ends, the gate feeds under the row, and MB with its
cascode under the row's centre, inside a ptap ring on vss. The picture is made
by `make layout-plot` from the GDS that `make layout` draws.

## Budgets against the simulation

The last column is the worst corner of the CI run named in the README
(schematic, with the core extracted where the bench holds the LNA), or the
bench named.

| figure | line | budget | worst corner |
|---|---|---|---|
| conversion gain | total, pins to I | 28 dB worst, 32 dB tt | 28.85 dB ss_hot, 30.21 dB tt |
| LNA NF | cascade | 2.7 dB at ss_hot | 1.72 dB ss_hot |
| S11 | | -20 dB tt, -12 dB worst | -22.8 dB tt, -18.9 dB ss_cold |
| I/Q imbalance | | sigma 0.15 dB | sigma 0.051 dB, worst of 30 0.18 dB |
| trim | half step at nominal | 1.1 % (1.3 % at +20 % untrimmed) | step 1/46 |
| | fused code held from 1.08 to 1.32 V | 2.5 % | 2.06 % ff_hot (row trim_supply) |
| | over 30 mismatch samples at tt | 4.3 % | 3.10 % worst, trimmed sigma 0.57 % at 1.2 V against 4.3 % untrimmed (row trim_mismatch) |
| start-up | | 0.5 us | 0.07 us ss_hot |
| power at tt | LNA 3.0, mixers 2.4, loops 0.15, bias and trim 0.2 mA | 6.9 mW | 6.94 mW |
| common-mode loop | unity gain 3 to 10 MHz | 60 deg tt | 60.3 deg tt, 58.7 deg ff_hot |
| headroom, ss_cold 1.08 V | M1 Vds at the fused code 19 | 0.3 V | 0.308 V (row lna_headroom) |
| switch headroom | Vth - Vgd of a held switch over the IF swing | 0.15 V | 0.176 V ff_hot (row switch_headroom) |
| | loop's common-mode error, worst of 30 at tt | within the 26 mV that ff_hot leaves | 4.9 mV (row cm_error, limit 24 mV) |

The trim reads the LNA's own current at the vdd_lna pin, so no replica error
enters the budget. The half step, the supply line and the mirror's step error
under mismatch add to 1.3 + 2.5 + 0.5 = 4.3 % against the 5 % limit.

## Trim

![Trim curve](plots/trim_curve.png)

Untrimmed at 27 C and code 13 the LNA current is up to 18 % off target over the
process corners (row trim_spread), and its sigma over 30 mismatch samples at tt
is 4.3 %. The range of codes 0 to 31 corrects -28 % to +39 %. The production
tester follows the procedure in the README's Trim section: it reads the
vdd_lna current at code 13, 1.2 V and 27 C with RF and LO idle, picks the
code, reads back, steps one code toward the target when the read-back is more
than half a step off, and fuses the code. A slow part fuses code 19 and a fast
one code 6.

## Block summary

| block | current at tt | main sizes |
|---|---|---|
| LNA | 1.5 mA a side | input pair 4 x 32 um / 0.13 um a side, gm/ID 12.5, drawn in common centroid; Ls 2.4 nH, Ld 8 nH, Cex 134 fF |
| mixer, each | 1.21 mA | transconductor 16 um / 0.26 um, gm/ID 7; switches 18 um / 0.13 um; R_L 4.4 kohm; bleed about 530 uA a side |
| common-mode loop, each | 34 uA from vdd_mix | senses 0.745 of the IF common mode against 0.6 vdd, shared-tail pair, NMOS follower to vbp, 5.5 pF |
| bias core | 111 uA from vdd_bias | beta multiplier K = 4, R_s 6.8 kohm, 10 uA a branch; vcas 1.00 V |
| trim mirror | ib 92 uA at code 13 | units of 1 uA at L 4 um, PMOS 1:2 |
