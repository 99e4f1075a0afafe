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
     - iip2_yield and the quad-width fault (pending, model step); buffer
       matching from a 20-draw block run.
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
     - model_cg_hi and model_cg_lo (pending, model step).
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
     - cg_hi at every corner; crossings run outside CI (pending).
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
     - iip2_yield at both band edges (pending, model step).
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
     - conv discards 200 ns and requires two consecutive 50 ns windows within
       0.05 dB; two-tone fits carry drift terms.
     - pytest cases of the measurement code; conv's settling check.
   * - DR13
     - The IIP2 row named no band edge.
     - medium
     - iip2_yield at both band edges.
     - iip2_yield (pending, model step).
   * - DR14
     - The buffer's bias loop rang near 1.3 MHz against the 2 us start-up row.
     - low
     - The self-bias midpoint cap is placed between the two sides, so the
       common-mode bias loop has no midpoint pole and cannot ring.
     - startup_buffer at every corner.

2 Cases from a second reading of the plan
=========================================

A second reading of the plan against the specification raised three more
cases. Each concerns a part that comes later (the drawn core, the iip2 bench
and the Verilog-A model), so each is carried on the pending list under the key
given. Only the third could be shown on a block today, and it held.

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
     - Once the core is drawn, conv and lo_leak (mismatch runs included)
       simulate its extracted netlist inside the whole circuit.
     - pending key extracted_core_in_chain
   * - R2
     - iip2_yield is judged only at the 1.08 V corners, where the gain ahead
       of the quad is lowest. Input-referred IIP2 falls dB for dB with that
       gain, so tt and fast_cold are harder.
     - high
     - Project rows holding the same 95 % yield at tt and fast_cold, at both
       band edges, added with the iip2 bench.
     - pending key iip2_yield_more_corners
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
     - pending key buffer_im2_in_model
