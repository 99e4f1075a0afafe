.. ============================================================================
.. iip2_budget.rst   IIP2 of the high range by contributor
.. ============================================================================

=====================
docmixfe IIP2 budget
=====================

1 Mechanism
===========

Each quad transconductor squares its own gate voltage. In a source-driven
quad that low-frequency current is not switched, so the 20 MHz product of the
two tones leaves the quad as common mode while the four devices match. The
quad's gain mismatch turns part of it differential, and the PMOS load, the
common-mode loop and the buffer inverters convert the remaining common mode.
The S2D output imbalance and the balun's 1.5 dB and 2 degrees add a product
that needs no mismatch. The buffer inverters square the IF themselves, and
their own mismatch turns that common mode differential.

The kit spreads the channel length by 2 nm per device, whatever its area, so
at L = 0.2 um the quad carried 1 % of current-factor spread on top of 2.2 mV
of threshold spread. The quad is now 24u/0.3u (8 fingers) with its VGQ
replica resized to match, which cuts both spreads by a third. On the draw
that read +27.3 dBm at slow_hot and 2.0 GHz with the 16u/0.2u quad, the
mixer-output IIP2 rose from +26.0 to +30.8 dBm (24u/0.3u) and +35.4 dBm
(32u/0.4u). The 0.4 um quad was not kept, because it cost 2.3 dB of gain at
slow_hot and 3.7 GHz (24.2 to 22.0 dB) against 1.2 dB for 0.3 um.

2 Measurement
=============

The twotone testbench drives the whole circuit in the high range through the
50 ohm source with tones at f_LO + 15 and f_LO + 35 MHz and the -3 dBm LO
through the worst-case balun. An 80 ns run with the LO alone first measures
the LO-on averages of the two mixer outputs, and both records then start
from an operating point with the mixer outputs held at those levels, so the
AC-coupled buffer starts as after a long LO run. Two records of 600 ns are
taken, with tones of -45 and -35 dBm each. Level a (-45 dBm) runs at a
reltol of 3e-6 and level b (-35 dBm) at 1e-5, both at a vntol of 1e-8,
because the 20 MHz line of level a is 20 dB lower. Level b runs in a second
ngspice from a copy of the deck with the same seed. Tones of -40 and -30 dBm
compressed the IF at fast_cold and 3.7 GHz (34 dB of gain), where IM2 grew
1.40 dB/dB; at -45 and -35 dBm with both levels at 1e-5, slow_hot at 2.0 GHz
grew 2.49 dB/dB, a floor under level a, which the tighter reltol removes. Every 5 MHz line up to 200 MHz is fitted over the last 400 ns with a
linear drift term, after the record is averaged over one LO period. The
average removes the LO, which linear interpolation would otherwise spread
into the 20 MHz line. IIP2 and IIP3 are the mean of the two levels' values,
and a run fails when IM2 grows more than 0.3 dB/dB away from 2 dB/dB, or
either IM3 product more than 0.3 dB/dB away from 3 dB/dB.

The tones rise under a 150 ns raised-cosine envelope. Switched on at once,
they left a differential offset of 5 mV in the AC-coupled buffer (-30 dBm,
tt), which decayed with a time constant near 0.4 us and read a false 20 MHz
line up to 3 dB high at 600 ns. This is the floor of the short records of the
design review.

The floor was read with one tone only, where no product of any order lands
at 20 MHz. At slow_hot and 2.0 GHz with settled records the 20 MHz line
stood 105 dB under the IF tone at -45 and -35 dBm (a floor that grows with
the tone), which alone would read an IIP2 of +60 and +70 dBm.

3 Nominal figures
=================

The tables of this section and of section 5 were run with -40 and -30 dBm
tones, the sign-off tolerances and the schematic core, before the records
were settled and before the tolerances above were set. The figures of the present bench on the
extracted core are in the README. The table gives the twotone figures without
mismatch (schematic, estimated wire loads). The gain is the high-range conversion gain at -40 dBm a tone.
Runs whose IM2 slope lies outside 1.7 to 2.3 dB/dB fail, and the table then
gives both levels' values in brackets.

.. list-table::
   :header-rows: 1

   * - Corner
     - frf
     - IIP2 (dBm)
     - IM2 slope
     - Mixer-output IIP2 (dBm)
     - IIP3 (dBm)
     - Gain (dB)
     - Quad gates (dB, deg)
   * - tt
     - 2.0 GHz
     - fails (+52.4, +41.4)
     - 3.07
     - +50.7, +39.7
     - -11.9
     - 30.0
     - -1.16, -4.2
   * - tt
     - 3.7 GHz
     - +35.4
     - 1.91
     - +35.2
     - -11.2
     - 29.3
     - -1.58, -7.0
   * - slow_hot
     - 2.0 GHz
     - fails (+51.4, +47.0)
     - 2.44
     - +43.7, +42.7
     - -11.3
     - 26.0
     - -1.65, -7.4
   * - slow_hot
     - 3.7 GHz
     - +33.8
     - 1.83
     - +34.1
     - -9.1
     - 23.0
     - -2.40, -11.8
   * - slow_cold
     - 2.0 GHz
     - +34.4
     - 2.07
     - +34.5
     - -10.7
     - 27.7
     - -1.57, -5.2
   * - slow_cold
     - 3.7 GHz
     - +29.0
     - 1.89
     - +29.9
     - -10.6
     - 27.7
     - -2.00, -9.0
   * - fast_cold
     - 2.0 GHz
     - +40.2
     - 2.09
     - +40.3
     - -12.2
     - 31.3
     - -0.99, -2.3
   * - fast_cold
     - 3.7 GHz
     - fails (+31.9, +38.1)
     - 1.29
     - +32.2, +34.0
     - -15.3
     - 34.1
     - -1.22, -4.1

Where the IM2 slope fails, the nominal product is no longer square law at
-30 dBm. At tt and slow_hot at 2.0 GHz the IM2 at -40 dBm is under
-113 dBV, and the fourth-order term of a well-balanced quad takes over at
-30 dBm. At fast_cold and 3.7 GHz the gain is 34 dB and the -30 dBm record is
compressed (IIP3 -14 to -16 dBm). The lowest nominal figure, +29.0 dBm at
slow_cold and 3.7 GHz, comes from the imbalance path: the mixer output reads
the same IM2 as the IF output and the quad gates are 2.0 dB and 9 degrees
out of balance.

4 Contributors
==============

Each contributor was measured in a run of its own. The figures are input
IIP2 in dBm referred to RFIN (schematic).

.. list-table::
   :header-rows: 1

   * - Contributor
     - IIP2 (dBm)
     - Run
   * - Quad, load and CMFB mismatch (mixer output, draws)
     - see section 5
     - twotone, slow_hot, 2.0 GHz, draws
   * - Balun and S2D imbalance (nominal)
     - +29.0 to +40.2 over the corners
     - twotone nominal, section 3
   * - Balun imbalance removed, S2D imbalance kept
     - +47.3 (-40 dBm), +52.7 (-30 dBm), slope fails
     - twotone, slow_cold, 2.0 GHz, lo_imbal = 1, lo_skew = 1
   * - Common-mode path (load, CMFB and buffer)
     - +44.9 worst, +67.9 best
     - twotone, tones = 0, icm = 2 uA at 20 MHz, slow_hot, 2.0 GHz, three draws
   * - Buffer alone
     - +33.8 worst, +56.5 best
     - buffer_im2, slow_hot, ten draws, 135 mV a tone

The common-mode path was read as the differential IF voltage that a 20 MHz
common-mode current injected into both mixer outputs leaves (0.9 to
13.0 ohm over three draws, 0.01 ohm without mismatch). The quad's own
common-mode IM2 current at -40 dBm a tone is 0.28 uA, from the 50 uV of
20 MHz common mode at the mixer output over its 179 ohm common-mode
impedance, and the IF tone is 63 mV, which gives the figures in the table.
The buffer bench drives 135 mV a tone, the mixer output at -30 dBm a tone
with the 22.6 dB ahead of the buffer at slow_cold and 2.0 GHz.

The balun path dominates the nominal figures. With the balun made ideal the
nominal IIP2 at slow_cold and 2.0 GHz rises from +34.4 dBm to +47 dBm and
more, while the quad gates keep their 1.6 dB and 5 degrees.

5 Mismatch draws
=================

Twelve fixed-seed draws (seed 1, samples 10001 to 10010, and seed 11,
samples 110001 and 110002) were run at slow_hot and 2.0 GHz with the
24u/0.3u quad. The mixer-output IIP2 is the figure of
the quad, load and CMFB, and its IM2 slope stays within 1.88 to 2.57 dB/dB. Its median is +41.2 dBm
and its lowest +32.1 dBm.
The IF-output figures give both levels, because nine of the twelve runs fail
the slope check. Their lowest level reads +28.5 dBm and their median +36.6 dBm.

.. list-table::
   :header-rows: 1

   * - Sample
     - IF output, -40 / -30 dBm (dBm)
     - IM2 slope
     - Mixer output (dBm)
   * - 10001
     - +39.4 / +36.3
     - 2.28
     - +40.6
   * - 10002
     - +35.1 / +42.0
     - 1.28, fails
     - +43.4
   * - 10003
     - +37.8 / +33.3
     - 2.42, fails
     - +32.1
   * - 10004
     - +46.3 / +39.9
     - 2.62, fails
     - +48.1
   * - 10005
     - +28.5 / +33.1
     - 1.51, fails
     - +41.7
   * - 10006
     - +38.6 / +53.4
     - 0.49, fails
     - +37.1
   * - 10007
     - +37.3 / +34.2
     - 2.28
     - +34.3
   * - 10008
     - +60.1 / +41.2
     - 3.87, fails
     - +44.5
   * - 10009
     - +38.5 / +37.5
     - 2.07
     - +43.0
   * - 10010
     - +47.2 / +50.2
     - 1.67, fails
     - +53.8
   * - 110001
     - +47.9 / +35.9
     - 3.17, fails
     - +32.5
   * - 110002
     - +50.3 / +37.0
     - 3.30, fails
     - +35.4

Sample 10003 read +27.3 dBm (mixer output +26.0 dBm) with the 16u/0.2u quad.
No level of any draw reads under +28 dBm. The draws at 3.7 GHz and the
other eight at 2.0 GHz were not run. The IF-output slopes fail because
the buffer is not settled. With the LO switched on at t = 0, the quad's
mismatch moves the mixer output's differential DC (5 mV in sample 10006),
and the AC-coupled buffer follows it with its 0.4 us differential time
constant. Its output offset still moves 0.3 mV in 50 ns at 600 ns, and the
20 MHz line read in successive windows then varies by a factor of 10 while
the mixer output's line holds within 30 %.

The draws of ``make iip2-draws`` (seed 1, slow_cold, 2.0 GHz, -45 and
-35 dBm tones, extracted core) are in the README. The 3.7 GHz draws were not
run.

6 Common-mode loop
==================

The cmfb_loop testbench holds each LO phase at its own side's level, so the
two phases differ as the balun does. Its suppression of the mixer output
common mode at 20 MHz (the magnitude of 1 + T) is below the 15 dB that the
first IIP2 budget assumed.

The table gives the 20 MHz figures of the cmfb_loop testbench with the
24u/0.3u quad (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, worst (deg)
     - Suppression, LO off (dB)
     - Suppression, LO on (dB)
   * - tt
     - 71.2
     - 5.6
     - 9.1
   * - slow_hot
     - 78.9
     - 3.6
     - 7.5
   * - slow_cold
     - 72.4
     - 5.6
     - 8.8
   * - fast_cold
     - 62.5
     - 8.2
     - 10.9

The draws show the mixer-output product tracking the quad, not the common
mode left at the output, so the loop was left as it is.

7 Quad-gate balance
===================

The nominal product of section 3 needs no mismatch: the quad squares each
gate's own voltage, so the 20 MHz current of the gp devices differs from that
of the gn devices by the gate amplitude imbalance, and the LO balun's 1.5 dB
makes the two LO sides pass unequal shares of it to IFP and IFN. The
differential product is therefore proportional to the amplitude imbalance of
the gates, while a phase error between them moves the RF tones of both gates
alike and leaves the 20 MHz product unchanged.

The S2D pairs are driven from one gate, and the tails near their knee at
1.08 V conduct 0.3 to 0.55 mS, so the B side lost part of its signal current
into the tail. Each unit now feeds its tail from the driven gate through XMD,
a scaled pair device with a cascode to VDD, whose gm stands in for the tail
conductance. The table gives the gate balance from the s2d_balance testbench
(`signoff sim signoff/docmixfe.toml s2d_balance --samples 0`, LO off, high
range, joined extracted core, commit b53826e), as amplitude of gp over gn and
phase away from opposition. Before the change the same testbench read the
two-tone figures within 0.03 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2.0 GHz before (dB, deg)
     - 2.0 GHz now (dB, deg)
     - 3.7 GHz before (dB, deg)
     - 3.7 GHz now (dB, deg)
   * - tt
     - -1.17, -4.0
     - +0.29, -3.8
     - -1.58, -6.6
     - -0.14, -6.0
   * - slow_hot
     - -1.67, -7.2
     - -0.06, -6.4
     - -2.39, -11.3
     - -0.77, -9.7
   * - slow_cold
     - -1.58, -5.0
     - +0.05, -4.3
     - -2.00, -8.4
     - -0.36, -6.9
   * - fast_cold
     - -0.99, -2.2
     - +0.39, -2.3
     - -1.22, -3.8
     - +0.14, -3.8

The nominal twotone figures rose by 4 to 17 dB and lie at +43.9 to +47.2 dBm
where the slopes hold (README, section 3.2). At tt and 3.7 GHz the IF product
grows 3.5 dB/dB between the two levels, a fourth-order product over a
second-order one that the bench no longer reads. The draws are now set by
mismatch, so they run at slow_hot, the corner of the specification's mismatch
runs.
