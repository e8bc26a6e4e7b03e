# Design notes

Each note is a design failure met while building the blocks: what failed, its
cause and the fix. Figures are from schematic runs at the corner named.

## LNA

- **Real part at the pins too low.** It came out at 131 ohm differential with
  Ls = 1.9 nH and a larger PCSNIM capacitor. Ls was raised to 2.4 nH and Cex
  cut to 134 fF, which centres the match near 100 ohm a side.
- **Gain lost at the corners.** A 4 nH tank with a loaded Q of 8.3 lost
  2.7 dB at ss_hot, because the MIM at wcs detunes it by 4 %. An 8 nH tank
  with 0.5 pF and a Q of 4.6 brought the worst corner to 13.7 dB.
- **Source resistor noise temperature.** In ngspice 45, `temp=16.85` on a
  resistor still makes noise at 317 K whatever the circuit temperature. The
  noise bench makes the source resistor noiseless and adds the 290 K source
  term to the input-referred noise.
- **Input Q from the reactance slope.** The input reactance is nearly flat with
  frequency because the tank couples back through Cgd, so the slope read a Q
  of 0.7. The series-loop Q, omega (Lg + Ls) over the loop resistance, is 1.53.
- **M1 out of headroom at the fused code.** At ss_cold the part fuses code
  19, which draws more current than code 13 and left M1 with 0.291 V of Vds
  against the 0.3 V line. The vcas resistor was raised from 38 to 41 kOhm,
  which gives 0.308 V there (match bench, ss_cold) and leaves M3 with 0.76 V
  of Vds.
- **Match 55 MHz low once drawn.** On the extracted core the S11 minimum
  sat at 1.52 GHz, so S11 was -18.9 dB at ss_cold and at the ff_wcs
  crossing while the bcs crossings sat near -36 dB. The gate wiring and
  the drawn junctions add to Cgs + Cex. The PCSNIM cap was cut from
  9.4 um to 8.7 um a side (about 115 fF), where the worst S11 over the
  four corners and the twelve crossings is least: -24.0 dB at ss_hot, which
  the real part limits there (doc/records/match_centre.txt).
- **M1 headroom margin of 8 mV.** The fused code at ss_cold left M1 at
  0.308 V. The vcas resistor was raised from 41 to 44.8 kOhm, which gave
  0.328 V there (match bench, ss_cold), but the LNA current's move with
  supply at ff rose from 2.06 % to 2.50 % against the 2.5 % line
  (trim_supply), because xmpv leaves saturation at 1.08 V and vcas then
  follows the supply. At 43.9 kOhm M1 has 0.325 V at ss_cold and the
  supply move is 2.39 % at ff (match and trim benches, signoff sim), and tt
  now fuses code 12.
- **MB and M1 Vds differ by 37 mV.** DIBL in the cascode leaves a small
  difference, which the MB:M1 ratio of 1:16.4 absorbs.

- **The drawn mixers detuned the tank.** Each drawn mixer puts 25 fF on its
  gates, where the schematic had a 10 fF estimate, and 6 fF on its RF inputs,
  and Cc carries nearly all of it onto the tank, about 40 fF a side with both
  mixers. With the 18.2 um tank cap the LNA's gain from the pins to the tank
  fell from 13.42 to 12.95 dB at ss_cold and from 14.49 to 14.02 dB at ss_hot
  (noise bench, schematic mixers against extracted ones). The tank cap is now
  17.8 um, which gives 13.48, 14.55, 14.26 and 14.43 dB at ss_cold, ss_hot,
  tt and ff_hot, S11 -24.4 dB at worst (ss_hot) against -23.8 dB, and the same
  NF (signoff sim noise match at the four corners on the extracted mixers).

## LNA core layout

- **DRC at the gate feeds (pSD.b, EXTB.b, EXTB.c, Sal.b).** The rppd PCell's
  1 um segment spacing leaves 0.14 um between the segments' implants. The
  feeds are drawn with 1.5 um between segments.
- **DRC pSD.b at the substrate ring's corners.** The ptap strips' pSD came
  within 0.24 um. The strips now stop 0.4 um short of each other.
- **p to n coupling in the first drawing.** With the p and n tracks side by
  side, g_p to g_n was 7.8 fF, s_p to s_n 10.9 fF and d_p to d_n 8.7 fF, and the
  core carried 173 fF of wiring capacitance. Each side's gate track now runs
  beside its own source track with 1 um between the sides, which brings every
  cross-side coupling under 3.8 fF and the total to 164 fF.
- **S11 moved from -33.8 to -22.7 dB at tt.** The match had been centred with
  the 20 fF estimates on g, s and d. The extracted core carries 34 to 38 fF on
  the gates and 43 to 51 fF on the sources, which moves the match but leaves it
  well inside the -10 dB limit.

- **PCSNIM cap open below 8.7 um.** At 8.6 um LVS found each cap's top
  plate on a net of its own. The kit's cmim PCell fits its TopVia1 array to
  the size, so its TopMetal1 edge moves by up to 0.7 um between sizes, and
  the strap drawn from a fixed offset missed it. The strap now starts from
  the PCell's own TopMetal1 edge.

## Mixer layout

- **LVS refused the schematic's wire loads.** The estimated loads (xw_gate_p
  and the other cparasitic lines) are ideal elements, which no layout can
  match. They were removed from the mixer, whose drawing now carries its own
  wiring.
- **p to n coupling in the first drawing.** With each row on its own tail
  tracks, tail_p and tail_n sat side by side in three places (10.2 fF between
  them), and the gate channel put gate_n between gate_p and ib, so the gates
  carried 21.6 and 26.0 fF. The transconductors and the switches now share one
  pair of tail tracks with vss between and beside them, and the gate channel
  reads vss, gate_p, ib, gate_n, vss. The tails couple by 1.1 fF and carry
  30.3 and 29.7 fF, the gates 25.1 and 25.4 fF (all from the extraction of
  make layout).
- **DRC M2.b and V2.b on the shared tail_p track.** A switch source stub and
  a transconductor drain stub of tail_p landed 0.28 um apart and left a
  notch. Stubs of one net that land closer than 0.45 um are now bridged on
  Metal2 and share one Via2.
- **Conversion gain lost on the tails.** With the first drawing the top
  transient at tt gave 29.09 dB against 30.07 dB on the schematic (extracted
  mixer in both I and Q). The tails carried 30.3 and 29.7 fF, because each ran
  the width of the transconductor row between vss shields and again beside vbp
  in the bleed channel. The bleeding leaves the switches about 50 uA, so the
  tail impedance is high and this capacitance shunts the RF current. The tails
  now have a channel of their own with 0.2 um tracks and no shields, each unit's
  tail strips are barred with one stub, and each bleed unit drops one M4 riser
  through a gap of the switch row. The tails carry 17.9 and 17.8 fF and the top
  transient gives 29.48 dB. About 11 fF of each tail is the kit's own strips
  (the bleed drains beside their sources, the switch sources beside their
  drains), which no routing removes, so the tails stay above 15 fF and the gain
  stays 0.59 dB short of the schematic.
- **IF offset from the LO pair's unequal load.** With the LO running the
  first drawing gave 1.38 mV (I) and 1.76 mV (Q) of differential IF offset at
  tt, against 0.003 mV on the schematic. The switch channel read vss, tail_n,
  vss, tail_p, vss, lo_p, lo_n, so lo_p carried 9.6 fF and lo_n 6.5 fF. The
  switch gates are now contacted from the top, the LO pair and the IF pair each
  lie between vss shields, the stubs of both phases run on to the farther track
  so that they cross the same tracks, and each track is as long as its twin.
  lo_p and lo_n carry 10.83 and 10.77 fF, and the offset is -0.24 mV (I) and
  -0.08 mV (Q). That is well inside the 1 % of the IF swing that the model
  bench's load run allows, but the I offset is still above 0.2 mV. You can list
  the couplings that break the p/n swap with
  `python3 layout/symmetry.py build/pex/mixer.spice`.
- **A p/n-symmetric extraction still left 0.23 mV.** Replacing each coupling
  of the extraction by the mean of it and its swapped pair's left the offset at
  -0.23 mV (I), and removing the LO's capacitors removed it (0.003 mV). The swap
  of every p/n pair is not a symmetry of the Gilbert cell. Averaging over the
  cell's own swaps as well (LO with IF, tails with IF) brought the offset to
  0.007 mV. What remains breaks the LO and IF swap. The switch row's gaps put
  tail_p beside if_p and tail_n beside if_n, so tail_p meets if_p with 2.65 fF
  and if_n with 2.10 fF. Flipping the B switches as well pairs the gaps off
  under both swaps, but it put tail_p beside tail_n and gave 29.38 dB with
  -0.28 mV, so the row keeps D alone flipped (`symmetry.py --swap lo,if` lists
  the pairs).
- **Merged fingers' drain areas follow the finger that Magic keeps.** Magic
  gives a merged device the areas of one of its fingers, and an end finger
  carries 1.02 um2 against 0.57 um2 for an inner one. With the B switches
  flipped it kept an end finger for xs2 and gave tail_p 24.0 um2 of drain
  against 21.3 um2 on tail_n, and the offset was -0.29 mV. Which finger it
  keeps also moved with the tail spacing. The symmetry listing compares the
  diffusion of each side, and the drawn tails and IFs now get equal areas.
- **Merged devices carried one finger's junctions M times.** In the LNA core
  the merged line of the n input device kept an end finger's drain, so s_n
  carried 43.5 um2 of drain against 24.3 um2 on s_p, where the drawn fingers
  hold 26.7 um2 on each. layout/extract.py now has Magic write the fingers
  apart as well and gives each merged line the sum of its fingers' ad, as, pd
  and ps divided by M. Each mixer tail went from 21.3 to 23.1 um2 and each IF
  pin from 9.5 to 8.6 um2, both sides still equal. On the extracted macro
  (`make merged-areas`, four corners) the gain fell by 0.05 to 0.06 dB, S11
  moved by at most 0.20 dB and NF and the switch margin by under 0.001 dB and
  0.2 mV. The kit's MOS drops ad, pd and ps and estimates its own when as is
  zero, so a merged line whose fingers hold no source area gets 1e-6 um2. No
  line of the five leaves needs it today.

- **Conversion gain 0.40 dB lower at tt and 0.48 dB at ff_hot with the mixers
  drawn.** The CI runs of aae47bb (schematic mixers with estimated wire loads)
  and 679bffc (both mixers extracted) give 30.07 against 29.67 dB at tt,
  30.03 against 29.56 dB at ff_hot, and 28.79 against 28.58 dB at ss_hot,
  where the gain row's worst lies. Two loads cause it. The tails carry 17.8
  to 17.9 fF against the 10 fF estimate, and the gates 25 fF against 10 fF,
  which Cc carries onto the tank. In the first drawing, removing only the tail
  capacitors returned 1.07 dB at tt and removing only the gate and RF
  capacitors 0.40 dB (top at tt on edited copies of the extraction). The tank
  cap, moved to 17.8 um for the gate load, restores the LNA's gain at the slow
  corners but not at tt and ff_hot, where the noise cascade record gives
  14.29 against 14.42 dB and 14.47 against 14.65 dB from the pins to the tank.
  Every row still holds, with 4.58 dB to spare on the gain row.
- **The extracted mixer made the top transient 40 % slower.** Side by side at
  tt, the top transient took 274 s with the mixers extracted against 185 s on
  their schematics, for about the same number of time points. The merged
  fingers leave as many MOS as the schematic has, and merging R_b's segments
  back to four a side changed nothing (258 s), but the 394 capacitors of each
  mixer's extraction, 240 of them under 0.05 fF (2 fF in all), each add a
  matrix entry. layout/extract.py now moves every coupling under 0.05 fF to
  ground at both its ends, so each net keeps its total, and drops the zero
  values; the mixer keeps 162 capacitors and the core 41 of 81. The top
  transient at tt then took 190 s against 258 s for the unfolded netlist run
  beside it, and moved the gain by 0.002 dB; S11 and NF at tt moved by
  0.0002 dB and 0.0001 dB (signoff sim top, match and noise at tt on the
  folded and unfolded extractions).

## Mixer and common-mode loop

- **Gate-bias replica mismatch.** A plain 1:30 replica would be about
  0.2 um2, about 9 mV of sigma(Vgs) and 0.4 dB of I/Q imbalance. The replica is
  two strings of six series units at the transconductor's L (5.6 um2).
- **Tank load too high (87 fF).** A 20 um transconductor and the lumped
  substrate capacitance of R_b on the gate were the cause. The transconductor is
  16 um wide and R_b is split in four, giving 63 fF.
- **Error amplifier out of headroom.** With the sense node at the full 0.9 V
  common mode, the output-side input device had about 0.04 V of Vds. The sense
  divider now takes 0.8 of the common mode and the reference 0.6 vdd, from the
  same rppd units.
- **Compensation too large.** An undegenerated input pair needed about 20 pF
  for a 5 MHz unity gain. Split tails with 100 kohm between the sources allow
  4.1 pF.
- **Common-mode error of 12 to 14 mV.** The mirror's balance point was far from
  the vbp that the bleed needs. PMOS loads sized to the bleed's Vsg leave 2 to
  3 mV.
- **I/Q imbalance 0.41 dB worst of 30.** The loop's offset moved the common
  mode, and the 0.3 V load drop makes the gain depend on it. Longer tails,
  larger loads and input pair, halved degeneration and a doubled capacitor gave
  0.21 dB.
- **Conversion gain 13.4 dB at ff_hot with R_L of 3.6 kohm.** R_L is 4.0 kohm,
  giving 14.2 dB.
- **Bench: operating-point vector lost after the AC run.** The current plot
  changes after `ac`, so the deck reads `op1.alive`.
- **Switch headroom at ff_hot.** The switch threshold with body effect is
  0.44 V there, against the 0.51 V that the plan assumed, so at an IF common
  mode of 0.75 vdd the Vgd margin of a held switch was 0.094 V against the
  0.15 V line. The common mode was moved to 0.805 vdd and R_L raised to
  4.4 kOhm, which gives 0.175 V at ff_hot with the conversion gain kept
  (30.5 dB there, top bench).
- **Error amplifier out of saturation at 0.805 vdd.** With the first-cut
  amplifier resensed to the new level, the input pair had -0.031 V of
  Vds - Vdsat at ss_hot and -0.044 V at ff 1.08 V 85 C, and the common-mode
  error reached 20.4 mV worst of 30, because vbp must sit near 0.41 V at
  ss_hot while the pair's gates sit at 0.6 vdd, and the tail mismatch across
  the 100 kOhm degeneration became offset. The amplifier now has one shared
  tail and drives vbp through an NMOS follower, and each divider is built from
  one 10 kOhm rppd unit.
- **Systematic common-mode error of 6 to 9 mV.** With a diode-connected
  mirror the pair's drains sat about 0.23 V apart, and the lv NMOS has a
  gm/gds near 36. A copy of the follower in the mirror's input leg brings both
  drains to one level.
- **Local ringing in the mirror.** With 4u/8u mirror devices the top bench
  at ff_hot held the IF at 0.895 vdd while the mirror and follower nodes rang
  1.3 V peak to peak after a kick. The AC loop-gain bench does not break that
  inner loop. The mirror devices are 2u/4u, and the cmfb bench kicks both
  outputs with 100 uA for 20 ns and prints how far the common mode settles
  (kick_error_mv).
- **Phase margin of 28 deg with a 4u/16u input pair.** The larger pair put a
  pole at the sense node. The pair is 2u/8u.

## Bias core and trim mirror

- **Core current moved with supply.** A plain cascode on the K device let the
  core move 1.6 to 1.8 % from 1.08 to 1.32 V. A regulated cascode brought it to
  1.1 to 1.3 %.
- **First R_s too large.** Sized from the weak-inversion formula it gave a
  3.5 uA core; it was resized in simulation for 10 uA.
- **vcas too low at ss_cold.** At 0.87 V the input pair sat at 0.23 to 0.25 V
  at ss_cold, because the constant-gm current falls by a third there. The
  resistor now drops 0.37 V, so vcas is 0.97 V at tt and 0.92 V at ss_cold.
- **Slow start-up.** It took 1.55 us at ss_cold: 15 pF of PMOS gate on vp, and
  a core that reaches its operating point only near 0.95 V of supply. 10 uA a
  branch, L 3 um PMOS and a stronger injector give 0 to 0.07 us.
- **Trim ratio moved with supply.** 2 % from 1.08 to 1.32 V with L 0.5 um
  cascodes; L 2 um cascodes and L 4 um PMOS give 1.2 %.
- **Bench: start-up load miswired.** The MB stand-in in a scratch bench had its
  gate on its own drain under the cascode and took 1.3 uA; its gate belongs on
  ib, as in lna_core.

## Benches

- **Separate trim runs must see one mismatch draw.** The trim bench makes a
  separate ngspice run for each code and supply. The kit draws mismatch from
  `.option seed` and the netlist, so the bench keeps every run's netlist
  identical apart from one .param line. The delvto of four devices was printed
  in two runs of one sample and agreed.

- **Dead core not held off by .nodeset.** A first dead-core run started the iq
  and cmfb operating points at the core's zero-current voltages, with the
  start-up fault applied, and ngspice still converged to the running core, so
  both benches printed figures. The recorded run holds the core's supply at 0 V
  in a copy instead (tests/cases/core_held_off.patch).
- **The model bench lost the drive file.** Once the band moved into
  bench/drive.spice, the model bench's copy of the iq deck in its run folder
  stopped at `Could not find include file drive.spice`, and the model rows of
  a clean-clone CI run of 2647d8c gave no value. The copy kept the deck's
  relative includes. It now writes each of the bench's own includes as an
  absolute path, and a test opens every include of the copy.
- **A parameter hidden from the sign-off tool.** `--at prf_dbm=...` was refused
  because the tool did not find prf_dbm in `pow(10, prf_dbm/10)`; written
  without the space, `pow(10,prf_dbm/10)`, it is found.

- **Top transient too slow for the CI budget.** At tt the top bench took
  957 s on signoff's extraction of the core against 541 s on the schematic. It
  ran 1 us for a DFT over the last two IF periods, and that extraction
  simulates every finger of the core as a device of its own (147 PSP
  instances against 12). The bench now settles for 0.08 us, the least that
  the runs saved from 0 support at the four corners, takes one IF period at
  trtol 10, and simulates the core as make layout extracts it with merged
  fingers (11 instances). The sim-cost record holds the runs.
- **Model's mixer deck found a second operating point.** In the CI run held
  to two cores, the model bench gave no figure at ss_cold. After the vcas
  change its mixer deck's .op converged with vbp at 0 V and the IF at 35 mV,
  where both bleeds are fully on (16 mA from vdd_mix) and the LNA draws
  0.23 mA, so the alive guard held every figure back. The error amplifier's
  inputs are off at that IF level, so nothing pulls the loop out. The model's
  decks now start vbp_i and vbp_q at 0.45 V beside the core's nodes. A
  .nodeset on the IF pins as well removed every singular-matrix warning, but
  then the level runs stopped on a timestep too small in the branches of the
  sense sources that hold the IF through 1 uF, and at ss_cold they did so
  with vbp alone too. The mixer deck's output is at the RF, so it now holds
  the IF through 1 nF (0.1 ohm there), which moved gm_eff by 0.005 % at tt.
  The switching deck keeps 1 uF, because its output is at DC and 1 nF took
  0.24 % of the commuted current into R_L. Its runs at ss_cold stopped on
  the same error with 1 uF, 10 nF or 1 nF, and with 1 or 10 ohm in series
  with the hold. At a maximum step of 8 ps in place of 16 ps they converge,
  and at tt the commuted current then reads 0.2 % higher, so the 16 ps runs
  were not converged to that level either.
- **Switching deck still stopped at ss_cold.** A clean-clone CI run of
  e9a58af failed on model_agreement: the switching deck at ss_cold stopped on
  a timestep too small in a sense source's branch at 0.08 to 0.16 ps, for two
  of the four RF phases. Its .op met a singular matrix in the sense chains
  of the Q common-mode loop on the first Newton steps and ended on gmin
  stepping, and the transient could not take its first step from there. The
  failure was not intermittent in the deck itself: it came back in every one
  of six copies with the source resistor moved by up to 0.3 % and the hold
  capacitors by up to 3 %. A tighter pivot (pivrel 1e-2) and the KLU solver
  each passed, but still met singular matrices; 1 pS from every node to
  ground (.option rshunt=1e12) removed every singular-matrix warning and
  passed in all six copies and at the four corners, moving the commuted
  transconductance and the gate ratios by 1e-5 at most. The four model decks
  take it, with their nodesets, from one include, bench/model_op.spice. Runs kept in no file; the model bench at tt and ss_cold with
  it gave model_agreement 0.0377 dB and 0.1624 dB, as in the CI run of
  e7bcc14.
- **Sign-off runs one configuration at a time.** The macro's run is bound by
  its model benches, which leave cores idle near the end, while the drawn
  core's and the four blocks' runs waited behind it. `make signoff` now
  starts every configuration at once and prints each one's output as it
  ends.
- **A looser transient reads the gain low.** trtol 20 moved both gains by
  -0.02 to -0.03 dB at the four corners and reltol 3e-4 by -0.026 dB at tt. A
  32 ps maximum step took more timepoints in all, 74172 against 73890 with the
  rejected ones, since most steps are far shorter already (median 3.4 ps at
  tt), and still moved the gain by -0.015 dB.
  trtol 10 moves it by 0.012 dB at most and takes 10 % fewer timepoints.

- **The iq deck stopped at ss_cold with the mixers drawn.** In the clean-clone
  CI run of 0933f7b the model bench gave no value at ss_cold, because its iq
  block run for mismatch sample 5 stopped on "Transient op failed, timestep
  too small". Its .op met singular matrices on the inner nodes of the
  extracted R_b segments and on the loop's sense strings, and both gmin
  steppings failed. With `.option rshunt=1e12` in bench/iq.sp the same deck
  met no singular matrix and gave 0.126 dB, and the iq row over 30 samples at
  tt moved from 0.13201 to 0.13198 dB (signoff sim signoff/mixer.toml iq at
  tt). The cmfb bench keeps no shunt, so that a twin whose net lost its label
  still fails its operating point.

## Mixer noise estimate and plots

- **The held mixer's noise at the IF is the wrong figure to scale.** At
  4.092 MHz about 72 % of the held mixer's output noise power comes from the
  rppd gate-feed resistors R_b, and most of the rest from transconductor and
  bleed flicker. Commutation moves both to the LO harmonics, so scaling the
  4.092 MHz figure (16.0 nV/rtHz at tt) overstates the switching mixer. The
  estimate scales the white floor read at 300 MHz (4.6 nV/rtHz at tt), which
  agrees with 316 MHz and 1 GHz within about 5 % in power at every corner.
- **ac and noise sweeps put their points at different frequencies.** A scratch
  `ac dec` beside `noise dec` gave wrong input-referred figures, and `ac lin 2`
  gives one point. bench/mixer_noise.sp uses single-point runs.
- **Swept noise plot misnamed.** The in-deck trim runs several operating
  points before `noise`, so the spectrum plot is not `noise1`. The plot script
  selects the previous plot after `noise` instead.

## Compression

- **No attempt reaches the stretch row.** Three designs were tried against
  the -25 dBm P1dB row (doc/records/p1db_attempts.txt, `make p1db-attempts`):
  a transconductor degenerated at the same current, gain moved from the tank
  to R_L, and both together at the least gain that keeps 26 dB. Each gains
  about as many dB of P1dB as it loses of conversion gain, because what
  compresses first is the current the switches carry after the bleed, which
  the IF common mode fixes at 0.195 vdd over R_L, not the transconductor's
  own gm. Each also raises the front end's cascaded NF by 0.7 to 1.3 dB
  against the 0.2 dB allowed, because the mixer's noise then counts against
  less gain. None is kept. A scratch deck of the mixer alone, not a recorded
  run, showed that a lower R_L (3.3 kOhm) moves the compression at the gate
  by 2 dB for 1.4 dB less gain without the NF penalty of a lower tank gain.
  That direction was not tried as an attempt.

## Model

- **Model read 0.6 to 0.7 dB high on conversion gain.** The first model took
  the mixer's switching factor from AC runs at static LO levels and its IF
  resistance with the switches held. It read 0.715 dB high at tt, 0.620 dB at
  ss_hot and 0.595 dB at ff_hot. A copy of the top deck that saved the tank,
  gates and tails showed the mixer stage 0.49 dB under the model at tt. The
  tail node holds at about 0.63 V through each LO crossing, so both switches
  are off for a short dead time that a static sweep does not show, and the
  commuting quad loads the IF harder (3525 ohm a side against 3877 ohm held).
  Both parameters are now read with the top bench's LO running, in short block
  runs with RF at the LO frequency and with DC injected into the IF pins. The
  error is 0.009 dB at tt, 0.134 dB at ss_cold, 0.062 dB at ss_hot and
  0.146 dB at ff_hot. The stages still differ from the top run by a few tenths
  of a dB each (LNA and divider high, mixer low), so part of that agreement is
  cancellation.
- **Static LO sweep failed at ss_cold.** The sweep near the crossing stopped
  with "timestep too small", and the bench exited non-zero. The sweep was
  removed with the change above.
- **Block runs were decks written by Python.** The model bench built its block
  decks as strings and read the drive by evaluating the top bench's .param
  expressions with its own evaluator, so a drive written in a form that the
  evaluator did not know would have stopped the bench. The block runs are now
  plain decks (bench/model_lna.sp, model_mixer.sp, model_switching.sp,
  model_load.sp). They include bench/drive.spice, as the top bench does, and
  print the drive from probe sources after the operating point. The switching
  and load decks carry their own copy of the top bench's LO lines, and a unit
  test holds the two copies equal. `make model-decks` compares the bench with
  the one it replaced at the four corners (doc/records/model_decks.txt).
- **IF clipping runs did not converge at ss_cold.** With one run for each
  injected current the operating point failed at 90 uA ("timestep too small"
  at the mixer's gate bias). Driving the pins from one probe through
  controlled sources then failed at -10 uA. The clipping steps now run as one
  transient from the operating point at 10 uA, with plain current sources that
  step in 30 uA steps every 40 ns.
- **Model P1dB 1.7 dB above the transistors.** The model's compression holds
  only the third-order terms of the LNA and of the transconductor, read with
  the IF at AC ground, so it cannot see the IF clip. The load deck now steps
  opposite DC currents into the IF pins with the LO running. The clipping
  level is taken where the fundamental of a sine drawn through that static
  curve falls 1 dB under the R_IF line, and is given as the line's amplitude
  there. This is a compression, the figure P1dB is defined by. The 0.15 V
  switch headroom line was not used, because it marks the edge of saturation
  and not a loss of gain. At ss_cold the static IF is still within 0.1 dB of
  its line at 0.56 V differential. The later steps settle about 0.1 dB short
  of the line, which puts the clipping level slightly low. At tt, steps of 20
  uA in separate runs gave 869 mV, so the level holds to about 10 %. The
  clipping level of the I output came out at 936 mV at tt, 1177 mV at ss_cold,
  1009 mV at ss_hot and 669 mV at ff_hot (doc/records/model_decks.txt), while
  the model's own IF peaks at 0.45 to 0.55 V before the transconductor's cubic
  term folds it. The IF limit therefore binds at no corner, the model's P1dB
  is unchanged, and the 1.7 dB gap to the transistors at tt has another cause
  that the model does not yet hold. The model prints both limits and takes the
  lesser.
- **Deck parameters from `--at` were lost.** bench/trim_pins.spice redefined
  trim_target_ma after the header's value. The model bench now writes the
  sign-off tool's parameters after every other .param line.
- **I/Q error from nominal parameters was an artefact.** Taken as the
  difference of each mixer's own parameters in one run, it read 0.098 dB at
  ff_hot where the top transient gives equal gains, because the loop was still
  settling in the load run. The model now takes the I/Q imbalance from the
  iq bench's block run over 30 fixed mismatch seeds, as the mean plus three
  sigma of G_I - G_Q.
- **Model bench timed out in CI.** With a 40 minute time-out the bench gave
  no value at tt, ss_cold and ff_hot, so model_agreement failed. The run
  holds eight top transients at once (four in the top bench, four inside the
  model bench), and each took about 32 minutes against 20 minutes for the
  same transient alone in the fault run. The model bench runs about 12
  minutes of block runs before its own. The time-outs are now 80 minutes for
  top and 120 minutes for model. In the next run the transients took 44 to
  46 minutes under the same load, and the model bench's own 35 minute guard
  on its top transient stopped it at three corners. bodlyn/kit.py now runs
  ngspice with no time-out of its own, so the sign-off tool's bench time-out
  is the only one.
- **Model read the mixer's devices by name.** Its LNA run took Cc, the gate's
  wire load and the transconductor's gate capacitances from @ probes of xcc_p,
  xw_gate_p and xm_p, and built the coupling divider from their sum.
  Extraction renames those devices and drops the wire loads. Against a copy of
  the mixer without its wire loads, the old LNA run logged "no such device"
  for xw_gate_p, an error on which the model bench stops. The divider is now the
  gate phasor over the tank phasor in the same AC run, which reads only the
  labelled gate nets and holds Cc, the Miller share, R_b and the wiring as
  simulated. At tt it reads -0.551 dB against -0.505 dB from the capacitance
  sum, and the gain error to the transistors falls from 0.036 dB to 0.010 dB
  (model bench at tt on aae47bb and 4d3b528, schematic mixer). The new LNA run
  against the mixer without wire loads gives no warning and a divider of
  -0.482 dB.

## Bias core layout

- **Bent xrv simulated 6 % high.** Folded by the rppd PCell into twelve
  12.92 um stripes (b = 11), xrv has 168.98 um of effective length in the
  kit's model. Magic writes the folded resistor as one straight rppd with
  l = 179.02 um and no bends, and layout/extract.py passes that on, so the
  extracted core would simulate xrv 5.9 % high and raise vcas. xrv is drawn
  straight, 169 um along x under the PMOS row, which is 170 um long anyway, so
  the fold would have saved no area.
- **DRC M1.d on the pull-up's strips.** xmpu's 0.15 um diffusion gives strips
  only 0.26 um tall, and the Via1 pad left 0.07 um2 of Metal1 against the
  0.09 um2 minimum. Strips under 0.5 um now get a pad 0.42 um tall.
- **DRC LU.a in the pull-up's well.** With the n-well tie beside the 40 um
  pull-up, the middle of its channel lay more than 20 um from any tie. The tie
  now runs under xmpu and xmpa for their whole length.
- **A fault build stopped in the kit's PCell library.** signoff runs the two
  faults' `make layout` at once with -j 2. The PCell library writes each module
  it preprocesses under a fixed name in the temporary folder and deletes it
  after the import, so one build deleted the other's file and lna_core.py
  stopped with FileNotFoundError. layout/draw.py now gives the library a
  temporary folder of its own for every drawing.

## Trim mirror layout

The mirror is drawn by layout/trim_mirror.py as an array of 3 tiers by 29
columns between dummy columns. Each column is one unit stack: switch, mirror
unit and cascode in three rows of their own, joined by straight Metal2, so each
stack is one column. The order table `MIRROR` gives the leg of every column.
The bit 0 unit alone sets the grid: it can only have its centroid at the centre
if it sits on the centre place, so both sides of the grid are odd. The fixed
leg has 33 units, so it takes three places that sum to zero beside its
point-symmetric pairs, and three dummy columns fill their mirror images.
`check_grid` in layout/draw.py refuses a table whose legs miss their unit counts
or whose centroids leave the centre in either direction, and the drawing
calls it before it places anything. The PMOS output is four rows of
ODOODOODOODOODO (xmpd on D, xmpo on O) between dummies, each with its n-well
tie over it.

The merged extraction folds the 252 stack units, the 120 PMOS fingers and the
dummies into 28 instances: three for each of the seven legs, xmpd, xmpo, xrb
and four groups of dummies.
Magic warns "device missing 1 terminal" on the 43 dummy devices, because their
drain and source lie on one Metal1 block. Every terminal of a dummy is on a
rail, so the warning is expected.

| item | value |
|---|---|
| size | 179.9 x 100.4 um |
| area (signoff) | 18069 um2 |
| wiring (signoff) | 2129 fF |
| instances after merging | 28 |

- **DRC M1.d on the unit strips.** The 0.5 um source and drain strips of the
  switch and mirror units, with a 0.3 um pad around their Via1, stayed under
  the 0.09 um2 area of Metal1 in 168 places. The pads are 0.44 um tall now.
- **DRC M4.d and Pin.f_M4 on the t0 riser.** Bit 0 lies in the middle tier
  alone, so its riser met one track and was a 0.3 um square with its label
  sticking out. Every riser is at least 0.6 um long.
- **DRC LU.b in the middle tier.** With only the ring around the array, 71
  devices of the middle tier lay more than 20 um from a substrate tie. A ptap
  strip now lies under the vss track of each inner joint.

The trim row on the extracted mirror with the drawn LNA core and the bias
core's schematic (`signoff run signoff/trim_mirror.toml`), against all three
schematics (`signoff sim signoff/trim_mirror.toml trim --schematic`), error
in % at 27 C:

| corner | code | 1.08 V | 1.2 V | 1.32 V | schematic 1.08 / 1.2 / 1.32 V |
|---|---|---|---|---|---|
| tt | 12 | 2.944 | 0.929 | 0.721 | 2.947 / 0.932 / 0.719 |
| ss_cold | 19 | 2.462 | 0.488 | 1.156 | 2.464 / 0.489 / 1.154 |
| ss_hot | 19 | 2.462 | 0.488 | 1.156 | 2.464 / 0.489 / 1.154 |
| ff_hot | 6 | 2.066 | 0.329 | 2.064 | 2.068 / 0.327 / 2.063 |

The macro's rows from the same bench, run with `signoff sim` on a copy of
signoff/bodlyn.toml that gives the mirror its layout, are trim_supply 2.387 %
at ff_hot (2.388 % on the schematics) and trim_mismatch 2.999 % worst of 30
samples at tt (3.072 % on the schematics). The samples draw the merged devices
in another order than the schematic's, so the two worst cases are different
parts. The startup bench gives 0 us at tt on the extracted mirror, with the
same 250.59 uA supply current as on the schematic.

## Common-mode loop layout

- **DRC M1.d at the error pair's gate bars.** Each 1u/8u unit has a single
  finger, so its Metal1 gate bar came out 0.26 um long and under the 0.09 um2
  minimum area. A bar over one finger is now drawn 0.6 um long.
- **DRC LU.b at the error pair.** The pair sat more than 20 um from the
  substrate ring. A ptap strip now lies under the vss track of the channel
  below the pair, tied to that track at both ends.
- **DRC V1.c1 at the ptap strip's vias.** The ptap1 PCell's Metal1 is too
  narrow to enclose a Via1 with its end cap. A 0.4 um Metal1 square is drawn
  under each via.
- **Phase margin 57.9 deg at tt on the first extraction.** The risers that join
  tail, gate, load and amp across the channels were gathered to the left of the
  rows, so the tracks ran up to 30 um past their taps. Removing each net's
  capacitors from a copy of the extraction showed that the load node alone cost
  1.9 deg. Each riser now sits among its own taps, which gives 58.9 deg at tt.
- **Loop gain 1.6 dB lower on the extraction.** The followers xmf and xmfr are
  drawn as four 5 um fingers, and the kit's model gives such a finger about
  37 mV more Vgs at the same current than one 20 um finger. This lifted the
  pair's drains by the same amount (amp at 0.882 V against 0.845 V at tt). The
  schematic now writes both followers with ng=4, so it describes the drawn
  devices. With the drawn mixer, the phase margin on the schematic at tt went
  from 60.3 to 60.9 deg. The remaining 2.0 deg to the extraction is wiring,
  because the extraction with its capacitors removed gives 61.0 deg.

## Every leaf drawn

These moves are from doc/records/leaves_drawn.txt, which compares
`signoff run signoff/bodlyn.toml` on commit 508255f (core and mixers
extracted, the other leaves on their schematics) with the clean-clone CI run
of baeab62 (every leaf extracted).

- **Loop phase margin 1.3 to 1.4 deg lower.** 60.3 to 58.9 deg at tt and
  58.8 to 57.5 deg at ff_hot. The drawn loop's wiring costs about 2 deg at tt
  (the extraction with its capacitors removed gives 61.0 deg), and writing the
  followers with ng=4, as drawn, gave back 0.6 deg on the schematic. The row
  keeps 12.5 deg over its 45 deg line, so nothing was changed.
- **Start-up at ss_hot from 0.078 us to 0.** On the schematics the ramped
  core came within 5 % of the forced copy 78 ns after the ramp's end. With the
  core and the mirror drawn it is there at the ramp's end at every corner. The
  cause was not traced further, since both figures lie far inside 2 us.
- **Trim error at ff_hot and 1.2 V from 0.3275 to 0.3309 %.** This is over
  1 % of the figure only because the figure is small. It is 0.003 points of
  the 5 % limit, from the merged mirror's devices.
- **I/Q imbalance and common-mode error under mismatch.** The worst of 30
  samples went from 0.132 to 0.197 dB and from 8.1 to 7.2 mV. Neither is over
  its line. The extracted loop and bias core hold other devices, in another
  order, than their schematics, so a fixed seed draws another part; the mean
  over the samples moved from 0.053 to 0.060 dB and from 2.7 to 2.6 mV.
- **Transient cost.** Side by side at tt the top transient took 165 s with
  every leaf extracted and 150 s with the three new leaves on their
  schematics. Merging keeps the new leaves at 81, 23 and 28 instances.
- **Singular matrices settled by gmin stepping.** The operating points of
  some runs meet a singular matrix on an unlabelled net of the extracted loop
  or mixer (a_1400_5250 of the loop in the pins bench at ff_hot, and in the
  CI run of baeab62 the cmfb, match, noise and top benches at ff_hot and a few
  iq and cmfb samples). Before the drawing, the same warnings named the loop's
  schematic nets (sense_15, sense_n3) and the mixer's. ngspice's gmin stepping
  completes in every run, and each bench prints its figures. The nets were not
  traced further.
- **Top transient at ff_hot stopped, in one run and not the next.** A
  clean-clone CI run of 811d899 ended in SIGNOFF FAIL: the top transient at
  ff_hot (and the model bench's, which runs the same deck) stopped at 252 ns
  with its time step at 2e-23 s on rf_in, where earlier runs of the same
  sources had converged. Magic writes the same couplings in another order,
  and with either end first, from one extraction to the next (five of five
  leaves differed between two `make layout` runs, with the same devices and
  the same set of couplings), and ngspice's matrix order follows the
  netlist's. With the couplings written in sorted order the extraction is the
  same every time, but that order also stopped at ff_hot, at 148 ns on a
  joint between two rppd units of the I loop's sense string; raising itl4 to
  100 left both stops where they were. 1 pS from every node to ground
  (`.option rshunt=1e12` in bench/top.sp, as the iq bench and the model's
  operating point already had) ran both orders through, in 157 and 161 s of
  ngspice time; at ff_hot the gain moved from 29.501 to 29.500 dB and the
  switch margin stayed at 0.1765 V (`signoff sim signoff/bodlyn.toml top
  --corner ff_hot`, before and after). layout/extract.py now writes each
  coupling pair once, its nets and the pairs in sorted order.
- **CI close to its 20 minutes with L2.** A clean-clone CI run of 90f7a31,
  with the L2 configuration beside the L1 one, was green but took 1138 s in
  all (make ci 1136 s), 62 s inside the limit, against 914 s of make ci for
  the tree before L2 with the same extraction and top bench (811d899 with
  the changes of 90f7a31). The longest chain was the model bench at
  one corner, 786 s: it ran its four block runs, the 30 iq seeds and then
  the top transient one after another, and at tt alone the load run took
  300 s and the top transient 170 s. None of them reads another's result, so
  the bench now runs them side by side, four ngspice threads at once, the
  top transient and the load run first. Idle at tt the bench took 306 s
  (`signoff sim signoff/bodlyn.toml model --corner tt`) and printed the same
  figures as the CI run (gain error 0.0216879 dB, P1dB -41.3592 dBm). The
  clean-clone CI run of f0293d8 then took 954 s in all, and one of 65f683c,
  with the same circuits and decks, 1050 s.

## Image rejection

The figures are from `make irr-transient` (doc/records/irr_transient.txt), the
iq bench with the switches held beside bench/iq_transient.sp with the LO
running, over the same 30 fixed-seed samples at tt, every leaf extracted.

- **The Q side's currents differ between the two benches.** The record first
  compared every block current of the two benches to show that a seed draws
  the same part in both, and the Q mixer's and Q loop's currents differed by
  more than 1e-5. The cause is the LO: at the running deck's
  operating point the Q pair's LO sits in the other phase from the held
  bench's, so other switches conduct and the loop settles at another point.
  The record now compares the I mixer's, the I loop's and the core's
  currents, which see the same bias in both benches.
- **Single samples over 1 dB apart.** 18 of the 30 samples gave held and
  running irr_db more than 1 dB apart, by up to 10.09 dB at a held 59.91 dB.
  The two benches' Q gain errors differ by about 0.01 to 0.03 dB and their
  phase errors by about 0.01 to 0.1 deg from sample to sample, a gap vector
  54.7 to 83.9 dB under the wanted signal (the record's Q error gap column),
  which moves an irr of 55 to 70 dB by several dB and one near the 35 dB line
  by about 0.1 dB. The held
  bench sees the mismatch through the switches' on-resistance and the loads;
  the running one also sees each switch's threshold move its switching
  instants, which a held switch cannot show. That mechanism is the likely
  cause but was not separated by a run. The row's figure, the worst of the
  30, agrees: 35.14 dB held and 35.15 dB running, both at sample 20. The
  record's verdict is on that figure, within 1 dB, and every sample further
  apart is printed as a miss with its gap; the per-sample gaps also stand in
  signoff/pending. The held row keeps 0.14 dB over its 35 dB line at L1.

## L2 band

Only ip/band_l2.spice differs from L1: the tank inductors, the tank's de-Q
rppd and the off-chip network. The figures are from `signoff sim
signoff/bodlyn_l2.toml` on the drawn leaves, extracted.

- **Match 4 % low with Lg scaled from L1.** Scaling the L1 loop (Lg + Ls) by
  the square of the band ratio gives Lg = 47.7 nH. With it, S11 at
  1227.60 MHz was -19.6 dB at tt and its minimum sat at 1180 MHz (the match
  bench's deck swept from 1.0 to 1.6 GHz). The scaling takes the core's input
  as a plain series loop, which it is not (see "Input Q from the reactance
  slope"), and the cause was not traced further. The match bench's decks were
  rerun at the four corners with Lg from 43.5 to 45.5 nH. At 44 nH the worst
  S11 is least, -22.1 dB at ss_hot with -22.3 dB at ff_hot.
- **No operating point at the sf crossing, 1.2 V and -40 C.** The first L2
  crossings record (`make crossings-l2`) failed there: after the in-deck trim
  at 27 C, the match and noise decks' operating point at -40 C met a singular
  matrix on an internal node of one of the extracted loop's rppd units, and
  dynamic gmin stepping, true gmin stepping and source stepping all failed, so
  neither bench printed a figure. The L1 crossings converge there with the
  same leaves; only the band's tank and network values differ. In a copy of
  the deck, gminsteps=100 ended on a point with the LNA at 0.71 mA and 70 mV
  across the 48 kohm gate feed, which the bench refused as below half the
  typical current; that point was not traced further. srcsteps=100 failed as
  before. rshunt=1e12 (1 pS from every node to ground) converged to 2.29 mA,
  as at the neighbouring sf 1.08 V crossing, and is now in
  signoff/bodlyn_l2.toml's options. At tt it left the match and noise figures
  as printed and moved the top's gain by 0.0006 dB; the crossings then pass.
- **make model-l2 ended in a crash after its run.** The record function
  built its table and verdict and then returned nothing, so the target
  stopped with a TypeError and wrote no record; no test read the function.
  The table is now built by model_l2_lines, with tests on synthetic run
  folders (within 1 dB, past it at either end of the corner list, an L1 run,
  a missing corner), and doc/records/model_l2.txt was written by it from the
  folders of that same run: the model and the transistors differ by at most
  0.171 dB at L2 (ff_hot).
