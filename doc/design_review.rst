.. ============================================================================
.. design_review.rst   faults found in the plan and their cover
.. ============================================================================

==============================
docmixfe design review record
==============================

1 Faults in the plan
====================

The plan was reviewed before design work by reviewers who had no part in it.
The table lists each fault with its failing case, its severity, the fix taken
into the design, and the testbench row or run that covers it. A row or run
marked pending in the sign-off pending list is not yet judged.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Rin of the self-biased LNA rises to about 73 ohm at slow_hot, so S11
       misses -9 dB at 3.7 GHz with 0.6 pF at the input.
     - high
     - The window did not hold with a self-biased inverter (S11 of -4.2 to
       -4.9 dB at three corners), so both fixes of the plan were taken: a Q 10
       inductor in series with Rf and a mirror-set inverter current (the PMOS
       mirrors a vbn-fed replica 24 to 1). A 1.7 nH Q 10 inductor in series
       at the input cancels most of the input capacitance.
     - s11 row at every corner; s11 prints rezin_3g7_ohm.
   * - DR2
     - The quad's second-order product is common mode; two mismatched buffer
       inverters convert it to differential only 26 to 31 dB down, which the
       model did not carry.
     - high
     - IIP2 budget by contributor, buffer at L 0.5 um sized for matching,
       common mode held down at 20 MHz, common-mode conversion in the per-draw
       block simulations.
     - iip2_yield through the model, whose per-draw block runs read the
       common-mode-to-differential transfer and the buffer's own square law
       at 20 MHz (doc/failures.rst, section 22); the quad_half_width
       fault on iip2_model_nominal; buffer matching from a 20-draw block
       run.
   * - DR3
     - The S2D gates sat at the LNA trip point, leaving its tails without
       headroom at slow_cold.
     - high
     - Coupling cap_cmim into the S2D and replica gate bias inside the S2D.
     - startup prints each S2D tail node; cg_hi at slow_cold.
   * - DR4
     - The model's LO pins drew no current, so its LO swing and gain read high.
     - high
     - The model's LOP and LON pins draw the fitted quad source current.
     - model_cg_hi and model_cg_lo; the model bench prints model and
       transistor LO peaks, LO phase and quad current side by side.
   * - DR5
     - Switching S2D tails off moved the gain step toward 10 dB.
     - medium
     - Current steering with cascode pairs; every tail stays on.
     - gain_step at every corner and both band edges.
   * - DR6
     - The gain allowance to slow_cold was used up.
     - medium
     - Per-corner gain budget with the full rsil spread, gain moved into the
       mirror-biased S2D; conv prints per-stage gains.
     - cg_hi at every corner; ``make crossings`` outside CI.
   * - DR7
     - 0 dBm of LO overdrove the 0.35 V budget, and held-phase benches could
       not pass DC through the balun.
     - medium
     - LO at -3 dBm checked by the balun bench; held phases use DC sources
       through 100 ohm set to the LO-averaged quad current.
     - balun bench at every corner; cmfb_pm; nf_dsb.
   * - DR8
     - The CI count left out fault reruns and the drawn core.
     - medium
     - Per-run CPU budgets including faults and the drawn core.
     - CPU time of each bench from the sign-off logs, kept in the README.
   * - DR9
     - A common-mode loop latched at a rail reads as settled.
     - medium
     - startup_cm reads the whole run length when the final common mode is
       more than 50 mV from VCMREF.
     - Planted fault swapped_error_amplifier against startup_cm.
   * - DR10
     - The S2D's 20 MHz second-order product reaches the IF through an
       imbalanced LO.
     - high
     - Quad-gate coupling high-pass at 300 MHz or above; S2D tail impedance
       kept up.
     - iip2_yield at both band edges through the model (S2D imbalance with
       the LO imbalance as a model term); ``make iip2`` on transistors.
   * - DR11
     - The common-mode loop oscillated with the LO on with 10 kohm sense
       resistors.
     - high
     - Sense resistors of 5 kohm or less or bypassed by cap_cmim; phase margin
       at the LO-on current.
     - cmfb_pm at every corner; conv prints the common-mode ripple.
   * - DR12
     - Short records read gain low and raise the IIP2 floor.
     - medium
     - conv requires two consecutive 50 ns windows within 0.05 dB after the
       discarded start (200 ns at first, 100 ns since the CI budget of DR23,
       where the windows agree within 0.01 dB); two-tone fits carry drift
       terms.
     - pytest cases of the measurement code; conv's settling check.
   * - DR13
     - The IIP2 row named no band edge.
     - medium
     - iip2_yield at both band edges.
     - iip2_yield at 2.0 and 3.7 GHz.
   * - DR14
     - The buffer's bias loop rang near 1.3 MHz against the 2 us start-up row.
     - low
     - The self-bias midpoint cap is placed between the two sides, so the
       common-mode bias loop has no midpoint pole and cannot ring.
     - startup_buffer at every corner.

2 Cases from a second reading of the plan
=========================================

A second reading of the plan against the specification raised three more
cases, each about a part that came after the first circuit (the drawn core,
the iip2 bench and the Verilog-A model). The first two are now built; the
third came with the model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Conversion gain and LO-to-RF isolation are set on the extracted core,
       but the plan judges the drawn core alone. Extracted wiring that costs
       the mixer gain, or coupling asymmetry at the LO crossing, would not
       show in conv or lo_leak on schematics.
     - high
     - conv and lo_leak (mismatch runs included) simulate the extracted core
       inside the whole circuit.
     - cg_hi, cg_hi_typ, cg_hi_mc, lo_rf_iso and lo_rf_iso_mc in
       signoff/docmixfe.toml, where the mixer cell has its layout key;
       core_lo_rf_iso in signoff/mixer_core.toml.
   * - R2
     - iip2_yield is judged only at the 1.08 V corners, where the gain ahead
       of the quad is lowest. Input-referred IIP2 falls dB for dB with that
       gain, so tt and fast_cold are harder.
     - high
     - The locked iip2_yield row now names all four corners at both band
       edges.
     - iip2_yield at all four corners through the model, and
       iip2_model_nominal; on transistors, ``make iip2`` at all four
       corners.
   * - R3
     - The buffer's own second-order product turns differential through the
       inverters' mismatch and is missing from the IIP2 budget and the model.
       ``make buffer-im2`` (bench buffer_im2, the buffer alone at slow_cold,
       ten fixed mismatch seeds, tones of 89 mV differential peak at 15 and
       35 MHz, the level of -30 dBm a tone at RFIN) gave a differential IM2
       of -65.6 to -80.3 dBc on the schematic, which refers to +35.6 to
       +50.3 dBm at RFIN through 19 dB of gain. The worst draw added as a
       voltage to the +27 dBm budget gives +24.3 dBm.
     - high
     - The buffer's differential second-order term goes into the budget, the
       model and each draw's block simulations, and the ten-seed model to
       transistor IIP2 comparison gets a pass limit.
     - buf_k2 in the model and in each draw's block runs (iip2 bench);
       ``make iip2-compare`` with its 3 dB pass limit.

3 Faults found in the first circuit
===================================

The first whole circuit was reviewed after it landed, by reading its
netlists, benches and sign-off records and by short runs outside the project:
two-tone decks and conv, s11 and startup at the corner crossings. The table
lists each fault with its failing case, the fix taken and what covers it now.
Figures are from the schematic unless the row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR15
     - Six draws at slow_hot and 2.0 GHz read +22.9 to +32.1 dBm IIP2 on
       1.4 us records, two under +25 dBm; the mismatch product forms in the
       quad, load and CMFB.
     - high
     - Quad at 24u/0.3u (eight fingers a device) with its VGQ replica to
       match, which cuts the current-factor and threshold spread by a third.
       The contributors were measured apart (doc/iip2_budget.rst). Each S2D
       tail is fed from the driven gate, so the quad gates swing within
       0.8 dB of each other.
     - iip2_yield and iip2_model_nominal through the model at every corner
       and both band edges; on transistors ``make iip2`` (seven of eight
       nominal points with a figure, fast_cold at 3.7 GHz failing its slope
       check) and ``make iip2-compare`` (ten draws at slow_hot beside the
       model), recorded in the README; the gate balance in the s2d_balance
       testbench.
   * - DR16
     - ss transistors with bcs passives at 1.08 V and -40 C read 19.1 dB at
       2.0 GHz; the high-range gain spread 19.1 to 40.4 dB.
     - high
     - S2D tails from a constant-gm reference set by an rsil, with an
       overdrive trim that takes gain out at fast corners and high supply.
       The spread is 10.2 dB (2.0 GHz) and 11.3 dB (3.7 GHz) against the
       8 dB aim (open, on the pending list).
     - cg_hi of signoff/crossing_ss_bcs.toml (project row, 21 dB at both
       band edges); ``make crossings`` and the crossing table in the README.
   * - DR17
     - The common-mode loop held the mixer output common mode down only 7.6
       to 10.9 dB at 20 MHz.
     - high
     - Not changed. The draws track the quad's gain mismatch, not the common
       mode left at the output, and the common-mode path measured alone
       refers to +44.9 dBm or better (three draws).
     - cmfb_loop prints the loop gain and suppression at 20 MHz for every
       state; twotone prints the 20 MHz common mode at the mixer output and
       at IFP/IFN.
   * - DR18
     - The S2D load moved about 0.3 V between ranges, leaving the cascodes
       0.115 V at ff, 1.08 V, 85 C with wcs passives; gain_step read 10.22 dB
       in one draw.
     - medium
     - Switched sinks draw the steered units' current through the loads in
       the low range, so the drains move at most 9 mV between ranges;
       cascodes widened to 40 um.
     - gain_step at every corner; startup prints each unit's pair and
       cascode Vds and their minimum.
   * - DR19
     - Q 10 held only at 2.85 GHz (7.0 at 2.0 GHz, 12.9 at 3.7 GHz).
     - medium
     - The peaking inductor model carries series and shunt loss (Q 9.77 to
       10.24 over 2.0 to 3.7 GHz), and every deck passes flo to the balun.
     - ind_q bench (``make ind-q``); balun bench at every corner.
   * - DR20
     - The cell to be drawn held the common-mode compensation too.
     - medium
     - The compensation is its own cell, cm_comp, on the load side of the
       loop cut; the mixer cell holds exactly the quad and the load.
     - lvs of signoff/mixer_core.toml; cmfb_pm at every corner.
   * - DR21
     - 500 ns two-tone records read a false IM2 floor (slope 1.7 dB/dB).
     - medium
     - IIP2 and IIP3 by extrapolation from two tone levels with both slopes
       checked; a run more than 0.3 dB/dB off fails. Both records start
       with the mixer outputs at their LO-on levels from a short LO-only
       run, tones rise over 150 ns, and every record is averaged over one
       LO period before a least-squares fit with drift. The floor, read
       with one tone at slow_hot and 2.0 GHz, is -105 dBc.
     - pytest cases of meas/twotone.py and meas/twotone_post.py; the twotone
       rows.
   * - DR22
     - meas/loop.py did not check the low-frequency loop phase, and both held
       phases used LOP's levels.
     - low
     - A loop whose phase at the lowest frequency lies more than 90 degrees
       from that of negative feedback fails. Each held phase takes its own
       side's LO peak and its own share of the LO-averaged quad current.
     - pytest case of the positive loop; cmfb_pm.

4 Faults found in the drawn core
================================

The design with its mixer core drawn and extracted was reviewed after it
landed, from a clean-clone CI run and from runs outside the project at three
more corner combinations and with a two-tone deck of its own. The table lists
each fault with its failing case, the fix taken and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR23
     - CI's bench runs took 354 CPU minutes (twotone 211, conv 104, lo_leak
       32), about three hours on a 2-core machine against CI's 120 minutes,
       with the model's 800 draws still to come.
     - high
     - The transistor twotone left CI and is a record of ``make iip2`` and
       ``make iip2-compare``. The model carries IIP2 in CI (iip2_yield and
       the project row iip2_model_nominal). conv records 200 ns and discards
       100 ns (its two 50 ns windows agree within 0.01 dB there), lo_leak
       records 100 ns (its last two windows agree within 0.02 dB), and one
       kit ngspice run serves each IIP2 draw. conv, lo_leak and the model
       bench's conversion runs take trapezoidal steps held at tmax, which
       cost 0.4 of gear's CPU time and read the gain nearer a run at half
       the step (doc/failures.rst, section 24).
     - ``make signoff`` records each sign-off run's CPU time with
       /usr/bin/time; ``make times`` adds them up, and the README gives the
       total and the wall time of .ci/run.
   * - DR24
     - cg_hi_mc read 21.38 dB in its worst draw; at ss, 1.08 V, 85 C with
       bcs passives six of twenty draws read under 21 dB at 3.7 GHz.
     - high
     - The buffer's output shunt went from 3.2 to 10 kohm, which adds 1.7 dB
       at every corner (doc/failures.rst, section 16).
     - cg_hi_mc of signoff/crossing_ss_bcs.toml: twenty fixed-seed draws at
       ss, 1.08 V, 85 C with bcs passives at 3.7 GHz, at least 21 dB; cg_hi
       there and at ss, 1.08 V, -40 C with bcs passives.
   * - DR25
     - The noise figure estimate doubled with the gain-tracking changes, and
       no contributor was run apart.
     - medium
     - The noise testbench prints each block's share of the estimate from
       ngspice's per-device noise summary; the model's noise densities and
       the datasheet's noise table come from the same split. Recovering the
       noise figure follows once the specification stands.
     - nf_dsb (stretch) and the nf_share_*_pct figures of the noise
       testbench.
   * - DR26
     - The high-range gain spans over 12 dB over the corners and crossings,
       held by a trim across blocks.
     - medium
     - None yet: a buffer whose gain is set by a ratio follows once the
       specification stands.
     - The crossing table in the README and the gain_spread aim on the
       pending list.
   * - DR27
     - Transistor IIP2 at tt and fast_cold at 3.7 GHz failed its slope check
       with both levels above +47.8 dBm.
     - low
     - The model's nominal IIP2 is the CI row at every corner; the
       transistor points stay a record.
     - iip2_model_nominal; ``make iip2`` recorded in the README, with the
       point that fails its slope check listed with both levels.
   * - DR28
     - The self-biased buffer passes and makes a 20 MHz common mode at
       IFP/IFN that a following stage with finite common-mode rejection turns
       differential.
     - low
     - None in the core; the datasheet gives the output common mode of the
       two-tone records at every corner.
     - twotone's if_cm_a_mv and if_cm_b_mv in the datasheet.
   * - DR29
     - With the LO held, the IF-output .noise counted the quad-gate bias
       resistors and the rest of the S2D, 59 % of its power at tt.
     - medium
     - The IF part of the estimate takes only the quad, load, CMFB,
       compensation, buffer and IF load; the gate side counts at frf in the
       RF part (doc/failures.rst, section 17).
     - nf_dsb and its contributor table; pytest cases of meas/noise.py.
   * - DR30
     - Nothing checked that the S2D constant-gm reference starts.
     - medium
     - The startup testbench reads the reference on the 1 us ramp in the
       high range and on a 20 ns ramp in the low range with IREF 0.3 us
       late, and gives the whole run length unless vbg and the S2D supply
       current end within 20 mV and 5 % of their operating-point values.
       With the kick device disabled the row still passed, because the
       reference started on both ramps (doc/failures.rst, section 18).
     - startup_s2d at every corner; ``make s2d-kick``, a listed miss on the
       pending list.
