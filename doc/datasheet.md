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
| conversion gain, pins to I and to Q, differential | 30.2 dB | top (level-check run) |
| gain at -65 dBm against -71 dBm | within 0.003 dB | `make level-check` |
| S11 at 1575.42 MHz | -33.8 dB | match |
| LNA noise figure, 50 ohm source at 290 K, tank as output | 1.47 dB | noise |
| I/Q gain imbalance, worst of 30 mismatch samples | 0.21 dB | iq |
| mixer AC gain at 4.092 MHz, switches held | 20.9 dB | iq |
| common-mode loop phase margin, unity gain | 70.9 deg, 4.9 MHz | cmfb |
| IF common mode | 0.897 V (0.7475 vdd) | cmfb |
| bias core running after a 10 us supply ramp | at the ramp's end | startup |
| LNA current at code 13, 1.08 / 1.2 / 1.32 V | 2.971 / 3.029 / 3.077 mA | trim |
| total power with the LO running | 7.0 mW (6.98) | top (CI run) |

The mixer's noise is not given yet. ngspice has no periodic noise analysis, so
it will be an estimate from .noise with the switches held, and will be marked
as such.

![S11 and noise figure](plots/match_noise.png)

![IF outputs](plots/if_waveforms.png)

The plots are made by `make plots` (bodlyn/plots.py) from schematic runs at
tt: the match and noise benches swept from 1.40 to 1.75 GHz, the trim bench at
eight codes and three process corners, and the top transient at tt of the CI
run named in the README.

## Budgets against the schematic

| figure | line | budget | schematic, worst corner run so far |
|---|---|---|---|
| conversion gain | LNA pins to tank | 14 dB | 13.1 dB ss_cold, 14.8 dB tt |
| | mixer with Cc divider | 14 dB | 14.2 dB ff_hot, 15.7 dB tt (mixer alone, ideal bias) |
| | total | 28 dB worst, 32 dB tt | 30.2 dB tt, 30.4 dB ff_hot |
| LNA NF | cascade | 2.7 dB at ss_hot | 1.69 dB ss_hot |
| S11 | | -20 dB tt, -12 dB worst | -33.8 dB tt, -19.9 dB ff_hot |
| I/Q imbalance | | sigma 0.15 dB | sigma 0.053 dB |
| trim | half step at nominal | 1.1 % (1.3 % at +20 % untrimmed) | step 1/46.4 |
| | replica | 1 % | itest ratio 1:15.2, taken into the target |
| | supply, fused code, 1.08 and 1.32 V against 1.2 V | 2.5 % | 1.95 % (row trim_supply) |
| start-up | | 0.5 us | 0.07 us ss_hot |
| power at tt | LNA 3.0, mixers 2.4, loops 0.15, bias, trim and itest 0.3 mA | 7.0 mW | 6.98 mW |
| common-mode loop | unity gain 3 to 10 MHz | 60 deg tt | 70.9 deg tt, 70.2 deg ff_hot |
| headroom, ss_cold 1.08 V | input pair Vds | 0.3 V | 0.30 V |
| | transconductor Vds, LO high | 0.3 V | 0.47 V |
| switch headroom, ff_hot 1.32 V | Vth - Vgd of a held switch | 0.15 V | 0.094 V, not met (listed in signoff/pending) |

The trim budget now carries a supply line. The code is fused once, at 1.2 V
and 27 C, so the LNA current's move with supply at that code adds to the half
step and the replica error: 1.3 + 1 + 2.5 = 4.8 % against the 5 % limit.

## Trim

![Trim curve](plots/trim_curve.png)

Untrimmed at 27 C and code 13 the LNA current is 13 % low at ss (wcs) and
18 % high at ff (bcs). The range of codes 0 to 31 corrects -28 % to +39 %.

## Block summary

| block | current at tt | main sizes |
|---|---|---|
| LNA | 1.5 mA a side | input pair 4 x 32 um / 0.13 um a side, gm/ID 12.5; Ls 2.4 nH, Ld 8 nH, Cex 134 fF |
| mixer, each | 1.21 mA | transconductor 16 um / 0.26 um, gm/ID 7; switches 18 um / 0.13 um; R_L 4.0 kohm; bleed 530 uA a side |
| common-mode loop, each | 12.5 uA plus 10 uA of reference | degenerated pair, 4.1 pF to vdd |
| bias core | 111 uA from vdd_bias | beta multiplier K = 4, R_s 6.8 kohm, 10 uA a branch; vcas 0.97 V |
| trim mirror | ib 92 uA at code 13 | units of 1 uA at L 4 um, PMOS 1:2 |
