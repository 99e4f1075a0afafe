.. ============================================================================
.. failures.rst   design failures met and how they were mended
.. ============================================================================

=========================
docmixfe design failures
=========================

Each note gives what failed, its cause and its fix, or says that the failure
is still open. Figures are from the schematic unless stated.

1 Common-mode loop margin at fast_cold
======================================

The cmfb_loop bench read 43.2 degrees with the LO off at fast_cold, against
the 45 degree row. The load pair carries only about 35 uA a side with the LO
off, so its transconductance puts the output pole close to the loop's unity
gain, and the first compensation (0.73 pF with a 2.0 kohm zero resistor from
vcmfb to each output) did not separate them enough. The capacitors were raised
to 1.18 pF and the resistors to 3.0 kohm. The margin is now 61.9 degrees at
fast_cold with the LO off and at least 70 degrees elsewhere. A 4.0 kohm
resistor gave more margin with the LO off but only 52 degrees with the LO
held on, because the zero then falls below the LO-on output pole.

2 Input match at the slow and fast corners
==========================================

With a self-biased inverter, S11 met -9 dB at tt (-9.98 dB) but read -4.5 dB
at slow_hot, -4.2 dB at slow_cold and -4.9 dB at fast_cold in the s11 bench.
Re(Zin) at 3.7 GHz stayed inside 27 to 74 ohm at every corner, so the miss
came from the input reactance at the slow corners and from too low a real part
at 2.0 GHz at fast_cold. The cause was the inverter current, which spread from
0.53 mA (slow_cold) to 5.9 mA (fast_cold) against 2.8 mA at tt, far more than
the 0.65 of tt assumed in the plan. In a block testbench of the LNA and S2D,
removing the pad-side bottom plate, a sizing weighted to the slow corners and
an L of 0.3 um each still missed at one corner or more.

The fix sets the inverter current from the bias tree. The PMOS is a 24 to 1
mirror of a replica fed by two vbn reference copies, its gate AC-coupled to the
input through 0.38 pF, so both devices keep their transconductance while the
current stays within 2.2 to 2.8 mA at every corner. A 1.7 nH Q 10 inductor in
series at the input cancels most of the gate and Miller capacitance. The s11
bench then reads -16.9 dB (tt), -16.1 dB (slow_hot), -14.3 dB (slow_cold) and
-10.5 dB (fast_cold). With every bottom-plate estimate raised to 20 %, hand
decks on the same corner headers still read -10.1 dB worst. A coupling
capacitor of 1.9 pF met the row at the 10 % estimate but read -5.6 dB at
slow_hot with 20 %, so the smaller one was kept.

3 Buffer bias loop and high-pass corner
=======================================

The first buffer had its self-bias midpoints bypassed to VSS with 5 pF each.
A block testbench showed its high-pass corner at 1.22 MHz at fast_cold,
above the 1 MHz budget, because the bcs rsil is 14 % low and the corner was
set at tt. The same bench showed the bias loop ringing (about 0.26 of each
overshoot left after the next, near 2 MHz at slow_hot), although start-up
still met its row. Raising the gate-side resistor alone moved the corner but
kept the ringing. The midpoint capacitor now sits between the two midpoints
(two 0.66 pF cap_cmim in anti-parallel), so it shorts only the differential
signal and the common-mode bias loop has no midpoint pole. With 20 kohm and
140 kohm in the split, the corner is 0.17 to 0.74 MHz over the corners, an
80 mV common-mode kick recovers without overshoot, and startup_buffer reads
0.08 to 0.26 us.

4 Loop cut after the compensation moved
=======================================

The common-mode compensation (two 1.18 pF cap_cmim with 3.0 kohm zero
resistors) left the mixer cell so that the cell holds exactly the drawn quad
and load. Placed first inside the CMFB cell, it sat on the error-amplifier
side of the loop cut in bench/lib/docmixfe_cut.sp. The closed loop was the
same circuit, but the return ratio at that cut read 38.1 degrees in both held
phases at fast_cold, and 408.6 degrees with the LO off, a phase that had
wrapped and still passed. The compensation is now a cell of its own
(cm_comp) on the load-gate side of the cut, which gives back the loop of the
landed design: 62.35 degrees at fast_cold with the LO off
(`signoff sim signoff/docmixfe.toml cmfb_loop --corner fast_cold`, schematic).

5 Gain spread over the passive corners
======================================

With the S2D tails mirrored from the fixed 50 uA reference, conv at ss,
1.08 V, -40 C with bcs passives read 19.1 dB at 2.0 GHz, and the high-range
gain spread 19.1 to 40.4 dB over the corners and crossings, because every
gain-setting element is rsil. A constant-gm reference now sets the S2D tails.
Four attempts on the way failed:

* The first beta multiplier (K 4, L 0.13 um, an 8 um PMOS mirror) followed the
  supply. At 1.08 V its second device had 0.24 V across it against 0.65 V for
  the first, so gm times R read 0.68 at ss, 1.08 V, -40 C, bcs against 0.85 at
  1.32 V. A 32 um mirror raised that device's Vds to 0.39 V and gm times R to
  0.76. A cascode on it left it in triode (Vds 0.07 V) and was dropped.
* A VGS-over-R reference needs two gate voltages of headroom (about 1.2 V at
  ss, -40 C), so at 1.08 V it barely conducted. Dropped.
* The constant-gm tails alone still left 17.5 dB (2.0 GHz) and 14.9 dB
  (3.7 GHz) of spread, because the mixer and the self-biased buffer span
  11 dB on their own. An overdrive trim takes a current that grows with
  VDD - VTN - VTP out of the tail reference (48 % at tt, 18 % at ss, 1.08 V,
  -40 C, bcs, 76 % at ff, 1.32 V, -40 C, wcs). The spread is now 10.2 and
  11.3 dB, still above the 8 dB aim (open).
* The first trim magnified the mismatch of its small reference device, and
  cg_hi read a sigma of 1.2 dB at slow_hot over five draws. A reference four
  times larger cut the S2D drain sigma from 31 to 12.8 mV and the gain sigma
  to 0.5 dB.
* A constant-gm LNA was tried and dropped: S11 at slow_hot fell to -10.4 dB
  with no gain in spread. The LNA stays on the reference current.

6 S2D levels and headroom
=========================

The S2D load carried four units in the high range and one in the low, so its
DC level moved about 0.3 V between ranges and the cascodes had 0.115 V at ff,
1.08 V, 85 C with wcs passives. Two switched sinks now draw three half-tails
through each load in the low range only, so the drains move at most 9 mV
between ranges. With 30 units the keeper read 21 mV above the steered units
(its higher Vds), so it has 28. At ss, 1.08 V, -40 C, bcs the pair had only
0.16 V and its gain stopped rising with current; 40 um cascodes raised it to
0.196 V.

7 Quad matching and the two-tone bench
======================================

A slow_hot draw read +27.3 dBm IIP2 with the 16u/0.2u quad. The kit's 2 nm
length spread does not shrink with area, so the quad moved to 24u/0.3u, which
cuts the current-factor and threshold spread by a third; that draw's
mixer-output IIP2 rose from +26.0 to +30.8 dBm. 32u/0.4u gave +35.4 dBm but
cost 2.2 dB of gain at slow_hot, 3.7 GHz. The quad has eight fingers a device
so that the common-centroid rows of the layout stay whole.

The two-tone bench met three faults of its own:

* Tones switched on at once left a 5 mV offset in the AC-coupled buffer
  (time constant about 0.4 us) that mixed with the 20 MHz common mode into
  the IM2 line. The tones now rise over 150 ns under a raised-cosine envelope.
* That envelope, built as an expression source, gave no tones at all in the
  sign-off runs while a short standalone deck worked (not explained), and a
  multiplying source halved the time step. The envelope is now sine sources
  with delayed cancelling sidebands, exact to 1e-14.
* Linear interpolation of the few points in each LO cycle spread the LO into
  the 20 MHz line. The post script averages each record over one LO period
  before the fit.

Still open: in mismatch draws the LO switch-on moves the mixer output's
differential level by up to 5 mV, and the buffer has not settled from it in a
600 ns record, so IM2 at IFP/IFN fails the slope check in most draws while
the mixer-output IM2 does not.

8 Drawn core
============

The first layout had four V1.c1 errors: the Via1 at each quad gate-bar end sat
0.05 um past the last contact, leaving 0.035 um of Metal1 end cover against
0.05 um. The via now sits over the last contact. The first extraction showed
2.0 fF of differential LO-to-IF coupling imbalance, because IFP ran beside LOP
and IFN beside LON in both quad rows. The track order was swapped per row, the
dummies moved to the GN side, the IF verticals were given equal length and the
crossing was centred on the IF overlap (row gap 2.0 to 2.8 um), which brought
the imbalance to 0.001 fF. The layout-fault patch went stale once after a
track-order change and the faults check reported an error, not a catch. It
was made again against the final script.

9 Two-tone floor and run time
=============================

With the 24u/0.3u quad and the extracted core, -40 and -30 dBm tones failed
the slope check at three of the eight nominal points: at 34 dB of gain
(fast_cold, 3.7 GHz) the -30 dBm record was compressed, and where nominal IIP2
lies near +40 dBm the 20 MHz line grew 1.4 to 3.1 dB/dB. The tones moved to
-45 and -35 dBm, and the deck tightens reltol to 1e-5 and vntol to 1e-8,
because the IM2 line at the IF is a few microvolts against the default 1 uV
vntol. That let tt at 3.7 GHz pass (slope 1.88 where it read 1.38) and
doubled the run time. slow_hot at 2.0 GHz still fails with slope 1.3 to 1.6,
and a 1.2 us record there read slope 3.1 (+47.5 dBm), so at that point the
square-law product is below what the bench resolves. Section 11 gives the
cause and the fix.

In the first clean-clone run of CI the four 3.7 GHz twotone runs took more
than the bench's 15 minutes, because a mismatch record ran beside it on the
same cores. The bench now has 30 minutes.

10 Noise estimate after the S2D bias change
===========================================

The held-phase DSB noise estimate at tt read 13.8 dB in the sign-off run
against 10.2 dB for the landed design. The S2D now takes its tails from the
constant-gm reference with its overdrive trim (48 % of the tail current is
taken out at tt) and has the level-keeper sinks on its loads. Which of these
costs the noise was not run apart. The row is a stretch row and stays on the
pending list.

11 Two-tone records that had not settled
========================================

Three faults of the twotone testbench together gave the slope failures of
sections 7 and 9.

* ``reset`` restores the options of the deck. The tightened reltol and vntol
  were set once, before level a, so level b ran at the sign-off's 1e-4 and
  1 uV. With both levels at those tolerances six of eight nominal points
  failed the IM2 slope check. The options are now set after every reset.
* The LO was switched on at t = 0 from the LO-off operating point. The quad's
  current pulled the mixer output common mode down by 170 mV for 50 ns, the
  buffer output common mode rose to 1.07 V, and in a draw the mixer output's
  differential level moved by 3 to 9 mV. The AC-coupled buffer took over
  1 us to forget that step, and the 20 MHz line at IFP/IFN changed by a
  factor of 10 between 200 ns windows while the mixer-output line held. An
  80 ns settling run with the LO alone now measures the LO-on averages of
  the mixer outputs, and both records start from an operating point with the
  mixer outputs held there (``.ic``), so the coupling caps start charged as
  after a long LO run. The windows then agree from 175 ns on.
* With one tone at slow_hot and 2.0 GHz the 20 MHz line stood at -80 dBc in
  the old records, from the tone's gain still settling after its ramp. In
  settled records it stands at -105 dBc.

With the records settled, slow_hot at 2.0 GHz still failed at -45/-35 dBm
(slope 2.49), because its IM2 at -45 dBm (0.6 uV at the mixer output) sits
at the floor of a reltol of 1e-5. At 3e-6 the same point read +41.4 dBm with
slope 1.94, and at -40/-30 dBm with 1e-5 it read +41.8 dBm with slope 1.98.
The -40/-30 dBm levels failed again at fast_cold and 3.7 GHz, where the IF
compressed (IM2 slope 1.40), so the tones stay at -45/-35 dBm and level a
alone takes the reltol of 3e-6.

Both records at the tight tolerances made a 3.7 GHz run take 30 minutes,
the bench's limit, so level b now runs in a second ngspice, started by the
deck from a copy of itself that differs only in the level and the hold
values. It carries the same seed, and the post script fails the run unless
both records start from one LO-off operating point.

12 Two-tone run time past the run limit
=======================================

On an 8-core machine with 2.0 GHz Xeon cores the 3.7 GHz twotone runs do not
finish within the bench's 30 minutes, which is the most a sign-off run may
take. Five slow_cold draws side by side were stopped at 30 minutes with level
b just done and level a still running. A 60 ns trial of level b at slow_cold
and 3.7 GHz took 137 s of one core at a reltol of 1e-5 and 185 s at 3e-6, so a
600 ns record takes about 23 and 31 minutes alone; 2.0 GHz runs take about
15 minutes. The step is set by the truncation-error control, about 3 ps at
1e-5 with 27 % of the steps rejected. The matrix solution is not where the
time goes: KLU in place of the default solver saved 4 %. maxord 3 to 6 and a
vntol of 1e-7 or 1e-6 in place of 1e-8 left the step count unchanged. Raising trtol so that the
truncation control matched a reltol of 1e-4, while Newton kept the tight
reltol, ran a 2.0 GHz point in 4.5 minutes but failed the IM2 slope at
slow_hot 2.0 GHz (1.52), fast_cold 3.7 GHz (1.48) and tt 3.7 GHz (1.18), so the
floor under the IM2 line is the truncation error, and that change was not
kept. With level a at a reltol of 1e-5 as well (``--at tol_rel_a=1e-5``),
three 3.7 GHz points side by side on the same machine (six processes) passed
their slope checks in 24 to 26 minutes: slow_cold +29.56 dBm (IM2 slope 1.90),
tt +34.66 dBm (1.93) and fast_cold +32.64 dBm (1.81), within 0.2 dB of the
figures at 3e-6, whose floor only the slow_hot 2.0 GHz point needs. That fits
the run limit alone but not with 16 processes on the cores in CI. The bench
was kept at its tolerances. On a later machine with 8 AMD EPYC cores, and with
the core's fingers joined (section 13), every twotone run of a CI run finished
in 12.7 to 13.2 minutes with the 16 processes side by side.

13 Extracted fingers joined as one multi-finger device
======================================================

Magic extracts the drawn core one finger a device, 64 PSP instances against
the schematic's eight, and a 60 ns twotone trial at slow_cold and 3.7 GHz took
70 s against 49 s with the schematic core. The fingers were first joined into
one device a group with ng set to the finger count and the summed junction
areas. That read 0.45 dB more high-range gain at tt and 3.7 GHz (29.36 dB
against 28.90 dB with Magic's netlist), with the S2D gain 0.5 dB up. The kit
divides the outer fringe capacitance by ng, and a single 24u/0.3u quad device
with ng = 8 showed 22.7 fF of gate-drain capacitance against 27.0 fF for its
eight fingers. layout/merge_fingers.py now gives each group m equal to the
finger count with one finger's width and the mean junction areas, which the
kit passes to PSP as its multiplier. The same point then reads 28.89 dB, and
the trial takes 51 s.

14 Quad-gate imbalance from the S2D tail
========================================

The 3.7 GHz draws at slow_cold missed their aim (one draw under +25 dBm and a
median near +30 dBm in the first seven), and the nominal IIP2 there was the
lowest of the eight points at +29.7 dBm. The quad gates were 2.0 dB and 8 to 9
degrees apart, gp the smaller. An AC testbench of the gate balance
(s2d_balance) read the same figures as the two-tone records within 0.03 dB.
With an ideal tail in that bench the amplitude error fell to 0.1 dB, while an
ideal ground at the B gates and a cancelled A-gate Cgd each moved it by
0.1 dB or less. The tails sit near their knee at 1.08 V, where an 80u/1u tail
shows 0.3 to 0.55 mS, against 5.4 mS of pair source transconductance, so the
B side lost its share of the signal current into the tail. Each unit now has a
scaled pair device, XMD, from the driven gate into its tail, with a cascode to
VDD, whose gm stands in for the tail conductance. The worst gate amplitude
error over the four corners fell from 2.39 to 0.77 dB, and slow_cold at
3.7 GHz rose from +29.7 to +47.2 dBm. A 20 fF capacitor from the driven gate
to each tail also cancelled the phase error, but it cost 0.75 dB of gain at
slow_hot and 3.7 GHz, where cg_hi_mc has the least margin, so it was left out.

15 Nominal product beyond the two-level bench
=============================================

After the S2D tail feed, the twotone runs at tt and fast_cold at 3.7 GHz
failed their slope check in CI. The IF product grew 3.54 and 2.56 dB/dB
between the -45 and -35 dBm tones, with both levels at +47.8 dBm or more,
while the mixer output's product kept a slope of 2.26 and 2.21. The
second-order product at IFP/IFN is now so small that higher-order products
take over at -35 dBm, and at -45 dBm it nears the numerical floor, so no pair
of levels separates it. Ten of the forty slow_hot draws fail the same way.
The check was kept, because a slope off by more than 0.3 dB/dB cannot tell a
floor from a product. Still open: a third tone level, and a fit of the
second- and fourth-order terms with its own residual check.

16 Gain margin at the slow, hot corner with bcs passives
========================================================

cg_hi_mc read 21.38 dB in its worst draw at slow_hot and 3.7 GHz, 0.38 dB
over the row. With bcs passives at the same transistor corner (ss, 1.08 V,
85 C), which the specification leaves open for the mismatch runs, the
nominal read 21.18 dB at 3.7 GHz and six of twenty draws fell under 21 dB
(20.57 to 21.36 dB). The stage gains there were LNA 9.0, S2D 2.3, mixer 5.7
and buffer 4.2 dB against 10.0, 2.4, 7.6 and 8.7 dB at tt, so the self-biased
buffer loses most. The 3.2 kohm output shunt of the buffer had been chosen to
hold down the fast corner's gain. At 10 kohm the same point reads 22.91 dB
(+1.73 dB, all of it in the buffer), and at 6.4 kohm 22.53 dB. The shunt is
now 10 kohm, which raises the gain at every corner by about as much, so the
spread in dB is unchanged. The twenty draws at ss, 1.08 V, 85 C with bcs
passives then read 22.30 to 23.08 dB at 3.7 GHz (``signoff sim
signoff/crossing_ss_bcs.toml conv --corner ss_low_hot_bcs --samples 20
--seed 1`` on commit 43df9fe, extracted core, schematic elsewhere).

17 Noise estimate counted gate-side noise at the IF
===================================================

With the LO held in one phase, the .noise run at the IF output counted every
source in the circuit at 20 MHz. The two 1 kohm quad-gate bias resistors and
the rest of the S2D made 59 % of that output noise at tt. In the switching
quad a differential 20 MHz voltage at the gates leaves at the LO's odd
harmonics plus and minus 20 MHz, and a common-mode one stays common mode, so
neither reaches the differential IF. The noise testbench now keeps
ngspice's per-device noise summary, and meas/noise.py counts at the IF only
the quad, the load, the CMFB, the compensation, the buffer and the IF load.
The gate-side sources still count at frf in the RF part. The estimate at tt
fell from 13.96 to 11.26 dB on the same circuit, and the earlier count is
still printed (nf_dsb_every_if_source_db).

18 S2D reference starts without its kick device
===============================================

The startup_s2d row was meant to fail with the reference's start-up device
disabled. With the gate of XMSUK tied to VSS (tests/faults/s2d_kick_disabled.patch
applied to a copy, ``make s2d-kick`` on commit 28ecb44), the row still read 0 to 0.166 us on
the 1 us ramp and 0.077 to 0.339 us on the 20 ns ramp with GAIN low and IREF
0.3 us late, at all four corners, against 0 to 0.165 us with the device in
place. The reference found its on state without the kick on both ramps, so
the planted case is not caught by the testbench as it stands. The power-up
case of the design review, with the LO running from the start, held the
mirror off until the kick pulled it down, and it was not reproduced here;
which node holds the dead state there was not run apart. The case stays on
the pending list as a listed miss.

19 Model IIP2 yield short at slow_cold and fast_cold
====================================================

In the clean-clone CI runs of commits 8c2c86c and 2a81d92 the model's IIP2
yield read 0.93 at slow_cold and 2.0 GHz (seven of 100 draws under +25 dBm,
lowest +23.2 dBm), 0.94 at slow_cold and 3.7 GHz and 0.93 at fast_cold and
3.7 GHz, where seven draws failed the record's slope check. Beside the
transistor twotone at slow_hot (``make iip2-compare``) the model missed the
3 dB limit on 5 of 9 pairs at 2.0 GHz and on all 5 at 3.7 GHz, so the yield
rests on a model that does not yet agree with the transistors on IIP2. The
quad term is the suspected cause: it is measured with the LO held at one
level in each phase and spread over the LO cycle by the second derivative of
the channel current, while a threshold mismatch follows the third
derivative. Not yet run apart. The model's nominal IIP2 at fast_cold and
3.7 GHz also failed its slope check with -45 and -35 dBm tones, where the
product sat at the record's floor at -45 dBm; the model's records now use
-40 and -30 dBm, which read every other point within 0.1 dB of before.
The causes were the model's buffer and quad terms and its record's floor
(sections 21 to 23); with those fixed the yield reads 1.00 at every point.

20 CI bench time over its budget
================================

``make times`` counted 326.5 CPU-min for the docmixfe bench runs of the
second clean-clone CI run against the 200 CPU-min aim, with conv at 205.8.
conv and lo_leak records were cut to 200 and 100 ns (their windows agree
within 0.01 and 0.02 dB), the transistor twotone left CI and each IIP2 draw
takes one kit ngspice run. The count is a sum of wall times taken with
about 20 processes on the 8 cores, so it overstates the CPU time, and a
count on a quiet machine was not made. The sign-off runs now record their
CPU time, and with the steps of section 24 they took 165.9 CPU minutes.

21 Model record floor broke the IM2 slope above +50 dBm
========================================================

At fast_cold and 3.7 GHz, seven model draws with both levels between +51 and
+68 dBm failed the record's slope check (1.33 to 2.86 dB/dB), so they counted
as misses of iip2_yield. The record ran gear at 20 steps an RF period, which
left a floor about 95 dB under the tones: draw 85 read +40.3 and +52.4 dBm at
-50 and -40 dBm a tone. Trapezoidal steps at the same 20 a period read that
draw +61.5 and +61.7 dBm, within 0.2 dB of gear at 40 steps, in half the
time, and read the slow_cold draws 14 and 84 (+23.16 and +24.35 dBm) as gear
did. The model's two-tone record now takes trapezoidal steps.

22 Buffer square law read at DC
===============================

The model's buf_k2 came from a DC sweep of the buffer gates. In the buffer
testbench at slow_cold (buffer_im2 with its own draws, the gates free) the
15 and 35 MHz tones of draw 3 gave a coefficient of 0.0124 1/V at the buffer
input, where a DC sweep of the same draw gave 0.0212 (+4.6 dB); over five
draws the DC figure read 0.4 to 6.4 dB high. With the gates forced the
20 MHz coefficient was about half the DC one, and with the output common
mode held by an ideal loop the DC sweep read a quarter of it. The buffer's
output common mode has a pole near 18 MHz (gates forced, slow_cold:
5.9 kohm at DC, 2.6 - j2.5 kohm at 20 MHz), so the part of the square law
that reaches the differential output through the common mode is smaller
and late at the IF. That part had led six of the seven slow_cold draws under
+25 dBm. Each draw now sweeps the buffer free and with its output common
mode held, reads the common-mode impedance at 1 kHz and 20 MHz, and passes
held + (free - held) Z(20 MHz)/Z(1 kHz) to the model, in phase (buf_k2) and
in quadrature (buf_k2_q, applied a quarter period later at the IF). On the
five draws this reads 0.4 to 2.5 dB over the forced 20 MHz record.

23 Quad square law read at the held level
=========================================

The quad's differential square-law coefficient was measured with the
conducting pin at its held level and spread over the LO cycle by the
nominal square-law shape. Gate sweeps of draw 10004 (slow_hot, 2.0 GHz) at
31 pin levels showed otherwise. Phase P's coefficient crossed zero near its
held level and peaked at -8.5e-6 A/V^2 near 0 V, where the pair turns off,
and phase N's read 1.2e-5 A/V^2 at its held level but 2.1e-6 as a mean over
the model's LO cycle. The two cycle means nearly cancel (-1.8e-6 and
+2.1e-6), where the model had carried -0.5e-6 and +5.6e-6. A threshold
offset moves the coefficient most where the pair turns on and off, which the
held level never reaches. Each draw now sweeps each pair at nine pin levels
over its own LO swing, seven gate offsets a level, and passes the cycle
mean under the model's LO, divided by the mean of the model's square-law
weight, as quad_k2_p and quad_k2_n. The common-mode coefficient keeps its
held-level form, since its cycle mean under the model's weight matched the
sweeps within 2 % on that draw.

24 Transistor transients on gear with its own step control
===========================================================

conv at slow_hot and 3.7 GHz took 226 CPU s on a quiet machine, with 30 %
of its time points rejected by gear's step control. The same deck on
trapezoidal steps held at tmax (20 an RF period) took 93 s and read
23.695 dB against 23.667 dB. Trapezoidal steps at 40 a period read 23.757 dB
and gear with trtol = 1 read 23.756 dB (412 s), so the faster run is also
nearer the converged figure. conv,
lo_leak (92.98 against 93.01 dB, 22 against 57 s) and both conversion runs
of the model bench now take trapezoidal steps held at tmax.
