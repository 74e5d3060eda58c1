# Design failures

Each failure met while designing the channel, with its cause and the fix. Figures come from
single-block or channel runs on the schematic, or with the OTA on its extracted netlist where an
entry says so.

## Recycling mirrors in thin-oxide NMOS lost the gain
The first cut used sg13_lv_nmos mirrors (W/L 0.5, four devices of 10 um in series). The open-loop
gain was 56 to 59 dB, which costs about 1 dB of closed-loop gain.
- Cause: the lv NMOS has a threshold near 0.1 V at fast_hot. In weak inversion its Vgs (0.06 V)
  lies below the folding node (0.11 V), so the M11 cascode cannot hold the diode's drain at x1.
  Sized for moderate inversion instead, the mirrors sat in triode at x1 and their output
  resistance fell to about 100 kOhm.
- Fix: the four recycling-mirror devices are sg13_hv_nmos. Their Vgs of 0.44 to 0.61 V in weak
  inversion clears x1 plus M11, and their Early voltage is about 60 times higher. In an open-loop
  run with bench bias (x1 at 0.15 V) the gain went to 85 to 87 dB.

## The FVS did not split the tail
With MB at 7 units of MBR, x was 0.23 and the output branches carried no current.
- Cause: with equal input devices MB sees only 20 to 30 mV, so it works in triode and passes
  about three quarters of its saturated current.
- Fix: MB grew to 15 units. The triode operation turned out to help, because a rising x lowers
  MB's drain-source voltage, so x stays at 0.30 within 0.005 at every corner.

## Input pair ran out of headroom at slow_cold
With W/L 350 the inner pair needed 0.64 V of Vsg at slow_cold. With vref at 0.36 V, a common mode
50 mV above vref left the tail in triode and the OTA stopped following its input.
- Fix: W/L 1400 at the same area (W 1400 um, L 1 um). Vsg fell to 0.58 V and the tail keeps
  0.14 V at slow_cold.

## Capacitor plate resistors biased the input nodes
With the top plates (PLUS) of the input capacitors on gp and gn, the operating point put gp 90 mV
below vref.
- Cause: cap_cmim has a 55 mOhm plate resistor at PLUS. Its DC current is pure roundoff, about
  1 fA a unit, and 100 units drive a TOhm node.
- Fix: every MINUS plate faces gp or gn (scripts/gen_coupling_caps.py).

## Thin-oxide pseudo-resistors were too leaky at fast_hot
A stack of eight pairs of sg13_lv_pmos (W 0.15 um, L 10 um) reached only 0.10 TOhm at fast_hot, a
high-pass corner of 7.7 Hz.
- Cause: each device passes 0.9 pA at Vgs = 0 at fast_hot, and every inner p+ node of the stack
  adds a junction shunt to the well, so R saturates near 0.12 TOhm whatever the pair count.
- Fix: the pseudo-resistor is one back-to-back pair of sg13_hv_pmos. To keep its corner below
  0.7 Hz at fast_hot, Cin and Cf grew to 30 pF and 300 fF (ratio still 100).

## Two thick-oxide pairs did not converge at slow_cold
Two pairs in series gave more margin on the high-pass corner, but the operating point failed at
slow_cold.
- Cause: the pair stack reaches 1.6 POhm there, and Newton stalls on the input nodes. A node
  held by one pair and tied to a capacitor through 1 kOhm converged, while the same node tied
  through 1 Ohm did not, which points at the 15 Ohm gate resistors of the thick-oxide input
  devices: their roundoff currents are no longer small against the node's conductance.
- Fix: one pair. Benches also place SPICE ground near vref, which shrinks that roundoff, and run
  every analysis after a reset, so that it lands on the operating point the deck checked.

## Repeated operating points disagreed
In one deck a first `op` converged and the `op` inside the next analysis did not, so a figure
could rest on an unchecked operating point.
- Fix: every deck resets the circuit before each analysis, checks the analysis's tail current
  against the checked operating point, and prints no figure when either check fails.

## Mismatch samples at slow_cold found no operating point
With the fixes above, 6 of 30 CMRR samples at slow_cold still ended in ngspice's transient
fallback, and the deck printed no figure for them.
- Cause: in those samples a pseudo-resistor passes 1e15 to 1e16 Ohm. Stepping a bench resistor
  across it from 1 GOhm upwards, from one converged point to the next, held the solution up to
  1e15 Ohm and lost it at 1e16 Ohm.
- Fix: gmin 1e-15 S instead of ngspice's default 1e-12 S. All 30 samples converge, and the nominal
  figures of every bench move by less than 0.1 %.

## Transients stopped at the input nodes
A vdd ramp from zero and a 300 mV electrode step stopped with "timestep too small" at node inp
(slow_cold, 0.46 ms into the step).
- Cause: the input nodes hang on TOhm pseudo-resistors, and the local truncation error of their
  charge sets steps far below what the solver can resolve under ngspice's default trtol of 7.
- Fix: `.options trtol=1` in benches/fixture.spice. Every bench was rerun at the three corners
  with it (`signoff run signoff/ascivo.toml`), and no figure moved: tone and supply, the transients,
  gave the same digits, and the other benches do not use the option.

## Benches named devices that an extraction renumbers
The operating-point check and the OTA bench read the tail, MB, MBR and cascode currents as
@n.xdut.xota.xm0.nsg13_lv_pmos[ids]. An extracted netlist names its devices X0, X1 and so on, so
every channel deck would have stopped with an error once the drawn OTA stood in.
- Fix: the channel decks check their operating point on nodes and on the pseudo-resistors beside
  the input nodes (gp less vref and gn less out, from the two devices' vds, after each analysis).
  The OTA bench is a command bench, benches/ota_devices.py, which finds the OTA's devices by
  connectivity from its ports in the netlist in use and hands their names to the deck. The
  figures at slow_cold, mismatch samples included, did not move.

## The extracted OTA lost mismatch samples and ran twenty times slower
With the drawn core's Magic netlist in place, 5 of 30 CMRR samples at slow_cold found no
operating point (ngspice's transient fallback left the OTA off, with the tail node at 1.07 V),
and a whole run of the channel took 14.5 minutes on four cores instead of half a minute.
- Cause: Magic writes one instance a finger, 757 in all. Each input node then carries 280 gates
  with their own gate resistors, the roundoff that stalled Newton in the two-pair
  pseudo-resistor (above) grows with them, and every PSP instance is evaluated on its own.
- Fix: layout/merge_parallel.py writes each group of fingers that share gate, bulk, both ends,
  model and length as one instance, with w, ng and the junction areas added (make extracted), and
  the channel's configuration takes that netlist. The kit scales its mismatch with the total
  m W L, so the merged device draws the spread of its fingers' average. The loop deck gives
  84.913 deg at tt on Magic's own netlist (signoff/trfc_ota.toml) and 84.918 deg on the merged
  one, and all 30 CMRR samples at slow_cold converge.

## A drift check compared two different quantities
The first form of the after-analysis check compared gp less vref, taken from the nodes at the
operating point, with the difference of the two pseudo-resistor devices' vds after the analysis.
On the extracted OTA it voided 32 of 90 CMRR samples.
- Cause: the PSP model reports vds as a magnitude, so the difference of the two vds is not the
  voltage across the pair. A sample with gp 2 mV below vref read 0.09 mV after the analysis,
  though nothing had moved.
- Fix: the check bounds the voltage across each pseudo-resistor by the sum of its two vds and
  holds it to the operating-point window of 50 mV.

## Large-signal recovery took minutes
The nominal pseudo-resistance at slow_cold gives a small-signal time constant of 240 s with Cf.
A 300 mV electrode step (tone fixture, schematic) left the output clipped 19 s later at tt and
122 mV below vref at fast_hot; at slow_cold ngspice stopped at the step (the trtol entry above).
- Cause: the reverse device of each back-to-back pair passes only its off current once a large
  voltage stands across the pair, so the input nodes discharge far slower than 1/(2 pi f_hp).
- Fix: ip/fast_restore.spice, switches across both pseudo-resistors, closed by a power-on
  reset and by an overload detector on out. The recovery row (benches/recovery.sp) and the
  locked start-up row gate the result at every corner; the figures are in doc/datasheet.md.

## Bias network and reference (block benches)
- A plain NMOS diode for vbn gave units of 0.21 to 0.26 uA, because the lv NMOS current rises 4 to
  6 % per 0.1 V of drain voltage. Fix: the reference current splits between a diode and a unit
  whose drain sits on vcp, and the second part is copied back (xmz).
- The vbn reference hung for more than 300 us at slow_cold during power-up, because every path into
  vbn passed a PMOS cascode gated by vcp, which sits near vdd while no current flows. Fix: xmst,
  a start-up path that carries 35 pA in operation.
- The reference's first divider units drew 0.53 uA at tt. Fix: longer units, 0.50 uA.

## Fast restore: the operating point fell back to a transient one
With the fast-restore block in the channel, dynamic gmin, true gmin and source stepping all
failed at tt and fast_hot, and ngspice's transient fallback left the restore active, so the
operating-point check failed every deck.
- Cause: the timer node charges with 25 pA. Until gmin falls below about 1e-10 S it holds the
  timer low and the restore active, and the flip to the released state in the last gmin steps
  lost the input nodes.
- Fix: a gmin factor of 3 instead of 10 in the shared fixture, and a 1 nA pull-up that holds a
  run-out timer at vdd (xmhold). Every corner converges by dynamic gmin stepping to the
  released point.

## Fast restore: transients stopped at every restore event
The first block used plain inverters for its logic. Start-up and recovery stopped with
"timestep too small" as the restore opened or closed, with a different "trouble" node in each
run (inp, gn, ibias, vbn), and small changes anywhere moved the failure or removed it.
- Cause: after a quiet stretch ngspice takes 0.1 to 1 ms steps. A switching stage with gm of
  microsiemens and femtofarads at its output then gains thousands over one Newton step, and
  a chain of them throws a node tens of volts. The models return NaN there, the NaN stays in
  the solution, and every shorter retry fails from it. A block test with the ideal vbn source
  or a 1 us step limit passed, which pointed at the step size rather than at any one device.
- Fix: every stage of the block is starved to about 1 nA and loaded with 1 pF, and the decks
  with the block limit the step to 10 us. Stage currents of 10 nA into 100 fF still failed at
  10 us, and so did a supply detector whose pull-down was not starved, during the vdd ramp at
  slow_cold.

## Fast restore: the follower through S2 had no phase margin
With S2 closed the OTA is a follower whose feedback passes S2 into Cin. Loop-gain runs with a
resistor for S2 gave 40 deg at 16 kOhm, 6 deg at 1 MOhm, 25 deg at 7 MOhm and 57 deg at
40 MOhm at fast_hot. The PMOS switch with its gate on vss is 0.9 MOhm at tt.
- Fix: the closed gate of S1 and S2a sits on a replica of the switch that carries a fixed
  current (xmonref), so the closed switch is 41 to 83 MOhm at fast_hot and tt. At slow_cold
  the replica's gate rests on vss and the switch is 153 MOhm (switch bench, source at vref and
  1 mV across; the block's first figures of 44, 90 and 350 MOhm came from a DC bench whose held
  restore the later block no longer has).

## Fast restore: the clamp and S2b shorted out to vref
Opening S2b and closing the clamp on the same edge joined out to vref for a moment and left
the follower open-loop through a weak S2a.
- Fix: a four-stage delay orders the switches: S1 and S2a close first, the clamp opens, S2b
  closes last, and they open in the reverse order.

## Switch bench: no operating point at slow_cold with ground on vss
The bench that holds the restore active found no operating point at slow_cold with SPICE
ground on vss.
- Fix: the bench puts ground near vref, as the channel decks do.

## Thin-oxide NMOS off devices at fast_hot
An sg13_lv_nmos of 0.3/1 um passes 3.4 nA at Vgs = 0 at fast_hot, more than the 1 nA stage
currents. Every device of the block that must stay off against a starved node is thick
oxide (0.1 to 3 pA at fast_hot); thin-oxide NMOS only carry bias currents.

## Fast restore: mismatch samples at slow_cold lost their operating point again
With the overload detector wired to the timer, samples 14 and 19 of 30 at slow_cold (the
samples whose pseudo-resistors pass 1e16 Ohm) fell back to ngspice's transient operating
point in the cmrr and offset benches, and one fast_hot sample of the ota bench lost the OTA's
follower. With the same block and its switch gates tied, the samples still failed; with the
detector's common-gate device removed, they converged.
- Cause: a DC path from out through the detector into the timer closes a loop through the
  switches and the OTA around the TOhm input nodes, and Newton's gmin steps cannot follow it.
  A current into out that is exponential in out (the common-gate source on out) made it worse.
- Fix: out drives only the gate of a thick-oxide follower, and the overload clears the timer
  through 2 pF coupling capacitors, on its onset and again on each release while it lasts. At
  DC nothing from out reaches the timer. All four samples converge by gmin stepping.

## Fast restore: mismatch samples at fast_hot lost their operating point
With the block in place, signoff's run found no operating point in 8 of 90 cmrr and offset
samples (tt sample 5 among them) under the shared gmin factor of 3, and in 6 of 30 fast_hot
samples under every factor from 1.3 to 40. ngspice's 10 us transient fallback left out at vdd and
the check voided the runs. More Newton iterations, more gmin or source steps, tighter abstol or
vntol, another pivot tolerance and the KLU solver did not help.
- Cause: gmin stepping does not follow the channel and the block to the released point from
  zero. With the block's and the OTA's nodes set from a settled transient as nodesets, Newton
  converged at once; rounding any of several OTA nodes' nodesets to 50 mV lost the point again,
  so no fixed first guess serves every sample. Changing one wire in the block (S2b's drain, the
  low detector's gate, S2a's well) rescued some samples and not others.
- Fix, in three parts. The operating-point check tries the gmin factors 3, 2, 10 and 5 in
  turn, after which all 30 samples at tt and at slow_cold converge. S2a's well sits on vref
  instead of middle, which the clamp holds at vref while the switch is open, so the open
  junctions see the same bias (fast_hot sample 5 converges). Where every factor fails,
  ngspice's transient fallback runs 0.4 s in 5 us steps instead of 10 us, so the power-on
  restore runs out and the input nodes settle (10 us steps stopped at inp in fast_hot sample
  25). Five fast_hot samples take that path. It is not the DC point: in fast_hot sample 9 it
  puts gn 0.46 mV from out, where the DC point found from the nodesets puts it 0.12 mV. All 30
  fast_hot samples of cmrr and offset then give a figure: CMRR 77.97 dB at worst, shift
  0.74 mV at worst (`signoff sim signoff/ascivo.toml offset cmrr --corner fast_hot --samples
  30`, extracted OTA). The fallback costs about 2.5 minutes of CPU a run, and signoff notes each
  run that used it.

## Switch bench: the held restore was gone
The first switch bench held the output at 20 mV and read S1's current at the operating point, where an
overload kept the restore active. Once the overload cleared the timer only through coupling
capacitors, the DC point is always the released one, and the bench printed no figure.
- Fix: the bench runs a transient: out falls to 20 mV for 10 ms at 0.4 s, the block starts one
  restore, and S1's current with 1 mV across it during that pulse gives R_on. It prints the
  pulse length and R_on x Cin in percent of it (row switch_settle).

## Fast restore: no restore from an overload at fs, 1.08 V, 0 C
At process fs, 1.08 V, 0 C with passives wcs (crossing fs_cold_low) the switch bench gave no
restore pulse: the onset kick peaked at 0.61 V of 1.08 V for about 2 ms, the timer fell only to
0.76 V, and request never rose.
- Cause: the kick was the overload edge through 2 pF against a stack of six thin NMOS of
  0.15/10 um on nbias. That stack passes 0.50 nA at tt and 0.84 nA at fs_cold_low (0.3 V
  across, not the 0.1 nA its W/L gives), against 1.25 nA that the edge's PMOS pull-up drives
  through the capacitor. The kick's height and length both rested on that NMOS-to-PMOS ratio,
  2.2 at fs_cold_low.
- Fix: each kick leaks through six thick-NMOS units in series, mirrored from six such units in
  parallel fed from pbias (1/36 of 0.65 to 1.2 nA, 18 to 34 pA), so edge and leak are PMOS
  currents from one reference and the ratio stays near 50 at every corner; the kick reaches
  99 % of vdd. The kick no longer times the clear: a 1 nA sink gated by request empties it
  once the timer is cleared. Pulses after the overload: 38 to 306 ms at tt, slow_cold,
  fast_hot and the four sf and fs crossings.

## Fast restore: a shared kick reset fed the onset kick into release_kick
The first reset gave both kick nodes one 1 nA sink through two thick NMOS gated by request.
When request rose with onset_kick high, the shared node rose and lifted release_kick to 0.18 V.
- Fix: a reset sink for each kick node.

## Fast restore: a thin NMOS leak mirror at fast_hot
A leak of six lv NMOS of 0.15/10 um mirrored from an lv diode of 1/4 um at 0.85 nA passed 39 pA
at tt and 254 pA at fast_hot, where 10 pA was meant. An lv diode of 0.5/10 um at 100 pA sits at
4 mV of gate voltage at fast_hot, so its drain is out of saturation and the mirror ratio fails.
- Fix: thick-oxide units (diode at 0.33 to 0.51 V), which copy 1/36 within 2 % at every corner
  and from 0.1 to 1 V across the leak.

## Fast restore: the on-level replica loaded vcm alone
In a trial channel with the level shift (vcm and fb from 10 nA NMOS followers on vref and out,
vref at vdd/2) the restored output sat 4.4 mV below vref at tt and 10.4 mV below at fast_hot,
half of the recovery row's 20 mV window.
- Cause: the replica xmonref draws its 1.4 to 3.3 nA from vcm, so the vcm follower ran at 13.3 nA
  against fb's 10 nA at fast_hot, and the two level shifts differed by 10 mV.
- Fix: a twin of the replica and its sink on fb (xmfbref). The same trial puts out within 0.15 mV
  of vref.

## Fast restore: the opening switch gate disturbed vcm
In the same trial at fast_hot, out stepped 5.8 mV as the switches opened (release row: at most
10 mV), against 0.5 mV in the channel with vcm on vref. With vcm from an ideal source the step
was 1.1 mV, so the follower's output resistance carried it.
- Cause: the gate pull-up turned on while the late-gated pull-down chain was still conducting,
  and the crossover current raised switch_on. The replica then drew 0.6 nA less from vcm, vcm
  rose 1.5 mV as S1 opened, and gp was left 0.2 mV high.
- Fix: a third pull-up device gated by late_delayed, two stages after late, so the chain is off
  before the gate rises. vcm now moves 0.09 mV and the step is 0.7 mV in that trial.

## Model: the gain came out 0.06 dB high
The first model put the midband gain at 39.945 dB against the transistors' 39.885 dB at tt, with
the open-loop gain right (86.05 dB in the model, 85.9 dB in an open-loop run of the OTA block).
- Cause: the folding node x2 moves with the output by gds6 / (gm6 + gmb6), 1.7 % of it, so
  the capacitance from inn to x2 (1.1 fF of M2a's gate-drain and 58.8 fF of extracted wire)
  feeds back like a part of Cf, as does the extracted wire from inn to out (0.75 fF). Together
  they add 0.7 % to Cf.
- Fix: the model's Cf,eff adds those terms, taken from the OTA's operating point and its
  extracted netlist. The gain now agrees within 0.01 dB at every corner.

## Model fault: a thin-oxide pseudo-resistor voided every deck
Planted as a patch, a pseudo-resistor in sg13_lv_pmos stopped every channel deck with "no such
device", because the operating-point check reads the voltage across each pseudo-resistor from
its devices by their model name (PSP reports no node voltages after an .ac or .noise).
- Fix: none in the benches, because a check that cannot read its devices fails, as it should.
  The planted model fault is a slip that keeps the device, both pseudo-resistor devices drawn 1 um
  long instead of 10 um, which the ac bench catches as a high-pass corner of 6.04 Hz at fast_hot.

## Linearity bench
- A plain DFT over the last two of four periods gave 0.21 % THD at 1 mV (tt) and 1.52 % at
  fast_hot, where the harmonics alone give 0.13 % and 0.69 %. Cause: the pseudo-resistors rectify
  the signal, so the output's mean still rises inside the window (by 1 mV at tt and 17 mV at
  fast_hot over those 0.4 s), and the ramp leaks into every bin. A line fitted along with harmonics
  1 to 10 removed the ramp but took in content above the tenth harmonic: 2 % of 11th harmonic in
  a synthetic output read as 1.4 % THD. Fix: benches/thd.py removes the slope of the per-period
  means, which no harmonic moves, before the DFT at the harmonics; the tests hold the 11th
  harmonic and a settling offset to near zero.
- Figures named with the amplitude as printed (thd_pct_2.5) were dropped from signoff's figures
  without a message, since a dot separates bench and figure. Fix: the decimal point is written
  as p (thd_pct_2p5).
- With 0.4 s runs the range at fast_hot came out at 2.5 mV, with THD between 0.96 % and 1.004 %
  from 2.1 to 4.0 mV. Cause: at fast_hot the high-pass time constant is 0.37 s, so the output's
  level was still rising through the window (0.54 V at rest, 0.81 V settled at 4.0 mV). In 2 s
  runs THD fell as the level settled, from 1.00 % to 0.59 % at 2.5 mV, and rose from 1.00 % to
  2.31 % at 4.0 mV, where the output's crest reaches 1.18 V. Fix: every run lasts 2 s, five time
  constants at fast_hot, and the last two periods are analysed.

## Level shift and reference at mid-supply (block bench benches/level_shift.sp)
- The reference with a second replica diode of the follower's density (2.5 um) and a vbn-unit sink
  put vref 42 to 60 mV under vdd/2. Cause: the follower's body effect at vsb = vref. Narrower
  replicas (0.75 um) with the vbn sink left vref from 13 mV under vdd/2 at slow_cold to 13 mV over
  at fast_hot, because the divider current ran from 0.11 to 0.26 uA while the follower's stayed at
  0.2 uA. Replicas 10 um long, for less mismatch, spread it to -33..+10 mV. Fix: replicas at the
  follower's length and 2.3 times its density, and a sink that copies the lower replica, so that
  both densities follow the divider: vref within 10 mV of vdd/2 at the three corners and ten
  crossings.
- A sink made of a local weak-inversion mirror (for more headroom at the trough) tracked the
  output worse, 10.4 mV at slow_cold, and drew up to 80 nA at fast_hot. Cause: DIBL of its single
  long output device. Fix: the sink stays four vbn-gated devices in series (1/40 of a unit, 11 to
  12 nA), which keep 88 % of their current at the 70 mV trough.
- The follower in an isolated p-well (isolbox) tied to its source tracked the output within
  5 mV, but in the channel the operating point at fast_hot failed: the transient fallback stopped
  with "timestep too small" and every node went to NaN. With the ring on vdd instead, a deck with
  ground on vss converged on a false point (fb 0.92 V below vss). Cause: the kit's diodes of the
  isolation box (the buried layer to the substrate, with a 1 nA knee and 0.5 MOhm in series).
  Fix: the follower's bulk on vss. Body effect takes its gain to 0.89 (35 to 40 mV from a unit
  gain over a 0.6 V swing, almost all of it linear) and the shift to 0.11 to 0.22 V, which puts
  vcm inside the OTA's input window at every corner.

## The pseudo-resistor rectified the output swing
With the output centred, a 3 mV input puts a 0.27 V, 10 Hz swing across gn's pseudo-resistor
(fb against gn). With both wells on b (fb), the settled output level at slow_cold rose 208 mV above
vref and THD reached 6.7 % (linear bench, vref 0.544 V); no vref kept both the start from the DC
point clear of the overload detector and the settled crest under the OTA's limit.
- Cause: the wells on b make the pair's I-V uneven. When fb falls below gn, the p+ junction of the
  device on gn and the source junction of the other conduct into the well, and the pair passes far
  more current in that direction; the mean current over a period is zero only with fb's DC well
  above gn's.
- Both wells on the middle node m make the I-V odd (rise about 1 mV at tt), but put the well's
  junction to the substrate on a TOhm node. The kit has no model for a plain well's junction; with
  its isolation-box substrate diode of the same outline as a stand-in (about 0.4 pA at 70 C), the
  high-pass corner at fast_hot went to 1.02 Hz and gp and gn moved 50 mV. Not kept.
- A well driven to the mean of vcm and fb through two 1 pF capacitors, held at DC by a small
  pseudo-resistor, put gn's own p+ junction under a swinging well: that junction rectifies, and
  at tt the scan found a constant current of 0.1 fA out of gn that no offset of the pair could
  balance over +-0.3 V. Not kept.
- Fix: each device's well at its own outer end, with the well of the device on gn (or gp) tied
  to vcm, the low-impedance node at gn's potential. The pair is then symmetric about m, no
  junction on gn sees the swing, and every well sits on a low-impedance node. Settled rise -5.7 mV
  at tt and +5.6 mV at slow_cold, THD 0.085 % and 0.062 % (linear bench, OTA extracted).

## Level shift: S1 left gp short at slow_cold
With the level shift's follower 2.2 um wide, vcm sat at 0.32 V at slow_cold, and the recovery
bench there gave a 75 mV output step as the restore opened (row release_step: at most 10 mV).
- Cause: S1 is a PMOS with its source at vcm; at 0.32 V its gate drive was so low that it had
  not pulled gp back up to vcm when the pulse ended, and left it 12 mV short, which the gain of
  Cin/Cf carried to the output.
- Fix: the follower 4.4 um wide, which puts vcm at 0.35 V at slow_cold, near the top of the OTA's
  input window there. The step at slow_cold is now 0.025 mV and recovery 0.149 s.

## Operating point: gmin stepping lost its way in the restore logic
With the level shifts in place, the startup and model benches at slow_cold ran out of their
time limits, and other decks changed their outcome with small edits anywhere in the channel.
- Cause: the operating point fell to ngspice's transient fallback, because gmin stepping from
  zero let the restore block's starved logic stages settle at mid-rail or at the active state,
  a different one from run to run; each fallback costs minutes.
- Fix: benches/operating_point.spice gives nodesets for the logic nodes at their released levels
  (timer, delays, clamp, switch gate and the overload nodes at a rail each). Newton then starts
  from the released state, which the check demands anyway. 5 of the 90 cmrr and offset
  samples still take the fallback, and every run gives a figure.

## Linear bench: the pseudo-resistor scan stopped at slow_cold
In the first signoff run with the 4.4 um level shift, the linear bench at slow_cold stopped in its
first scan: "timestep too small" 0.93 s into the 1 s run, at the pair with 300 mV offset.
- Cause, as far as the runs show: the step control's truncation-error estimate on that pair's
  fA branch current, which the scan's abstol of 1e-18 A (for fA mean currents) leaves tight;
  abstol 1e-17 A still stopped at the same time.
- Fix: trtol=1, as the channel decks have it (benches/fixture.spice). The same deck then ran to
  the end, and its nine mean currents agreed within 1e-4 with a run at chgtol=1e-20 instead,
  which also finishes.

## Switch bench: R_on from the peak current
The switch bench took R_on from the largest current through S1 during the pulse: 13 MOhm at tt
and 59 MOhm at slow_cold.
- Cause: the peak comes at the gate's edges, where charge through the switch's capacitances adds
  to the conduction current, so the figure was optimistic.
- Fix: R_on from the current averaged over the second half of the pulse less its last tenth,
  where the gate has settled: 90 MOhm at tt and 412 MOhm at slow_cold, still 4.0 % of the
  pulse at slow_cold against the row's 20 %.

## Recovery bench: the rising step stopped at ff, 1.32 V, 0 C
At the crossing ff_cold_high (`make crossings`), the recovery bench's rising 300 mV step stopped
with "timestep too small" at inp, 3.8 ms into the 10 ms edge, as the restore closed; the falling
step ran. signoff gave the rows recovery and release_step no value there.
- Tried on that run alone: steps of at most 5 us instead of 10 us and a gear order of 2 (the
  second stopped at the same time; the first had not finished after 13 minutes and was stopped).
- Fix: chgtol 1e-16 C in benches/recovery.sp (the default is 1e-14 C); the rising step then
  completes, with the restore pulse 38.1 ms long and the output back after 0.010 s.
