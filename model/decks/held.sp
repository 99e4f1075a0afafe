docmixfe model terms with the LO held
*==============================================================================
* held.sp    quad sweeps, held-phase AC and noise
*==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/docmixfe.sp
.include @ROOT@/bench/lib/if_load.sp
.include @ROOT@/model/decks/probes.inc
.include nodeset.inc

.param f_rf     = @FRF@
.param f_lo     = {f_rf - 20e6}
.param f_if     = 20e6
.param idle     = @IDLE@
.param step     = @STEP@
.param span     = @SPAN@
.param grain    = @GRAIN@
.param source_step = @SOURCE_STEP@
.csparam f_rf_c = {f_rf}
.csparam f_lo_c = {f_lo}
.csparam f_if_c = {f_if}
.csparam idle_c = {idle}
.csparam step_c = {step}
.csparam pair_c = {2*step}
.csparam span_c = {span}
.csparam grain_c = {grain}
.csparam source_c = {source_step}
.csparam vdd_c  = {vdd}

.control
set num_threads=1

* ---- quad source sweeps ----------------------------------------------------------
* The gates and outputs are forced, the outputs at their held levels, and each
* source sweep runs at two gate voltages for the pair gm. The idle side is held
* above the LO peak.
alter vout_p dc = @MIX_P@
alter vout_n dc = @MIX_N@
alter rgate_p = 1m
alter rgate_n = 1m
alter rout_p = 1m
alter rout_n = 1m
save i(vhold_p) i(vhold_n) i(vout_p) i(vout_n)
@SOURCE_RUNS@
@SWEEP_RUNS@

alter rgate_p = 1e12
alter rgate_n = 1e12
alter rout_p = 1e12
alter rout_n = 1e12

* ---- held-phase AC -----------------------------------------------------------------
* The RF runs are at frf, the IF runs put differential and common-mode current
* into the mixer outputs and differential current into the IF outputs and the
* load copy, and the LO pin run drives the pins in antiphase at flo.
save v(rfin) v(xdut.gp) v(xdut.gn) v(xdut.mixp) v(xdut.mixn) v(ifp) v(ifn) v(copy_p) v(copy_n) i(vhold_p) i(vhold_n)
@HELD_RUNS@
.endc
.end
