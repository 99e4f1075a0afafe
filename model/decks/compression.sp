docmixfe model RF compression with the LO held
*==============================================================================
* compression.sp    one-tone gain to the quad gates at rising levels
*==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/docmixfe.sp
.include @ROOT@/bench/lib/if_load.sp
.include @ROOT@/model/decks/probes.inc
.include nodeset.inc

* The tone replaces the AC source of the probe set, through the same 50 ohm.
.param f_rf     = @FRF@
.param tone     = 0
.param tmax     = {1/(20*f_rf)}
.csparam tmax_c = {tmax}
Vtone   tone_emf 0      dc 0 sin(0 {tone} {f_rf})
Rtone   tone_emf rfin   1e12

.control
set num_threads=1
save v(xdut.gp) v(xdut.gn)
@TONE_RUNS@
.endc
.end
