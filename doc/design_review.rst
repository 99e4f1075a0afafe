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
       common-mode-to-differential transfer at 20 MHz; the quad_half_width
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
     - twotone rows iip2_nominal at every corner and both band edges (six
       of eight points met at +43.9 to +47.2 dBm after the S2D tail feed; at
       tt and fast_cold at 3.7 GHz the IM2 slope check fails with both levels
       at +47.8 dBm or more, so the row is on the pending list);
       ``make iip2-draws`` at slow_hot recorded in the README (aim met on the
       draws with a figure at both band edges, three and seven draws listed
       as slope-check misses); the gate balance in the s2d_balance testbench;
       iip2_yield through the model comes with the model.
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
