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
