docmixfe model operating point
*==============================================================================
* operating.sp    operating point with the LO held, for the later runs
*==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/docmixfe.sp
.include @ROOT@/bench/lib/if_load.sp
.include @ROOT@/model/decks/probes.inc

.param start_hold = @START@
.param idle_hold  = @IDLE@
.csparam start_c  = {start_hold}
.csparam idle_c   = {idle_hold}

.control
set num_threads=1

* A held phase starts every later run from nearby, where the LO-off point
* left them to gmin stepping.
alter vhold_p dc = $&start_c
alter vhold_n dc = $&idle_c
op
print all > operating.txt
echo "vgq = $&v(xdut.vgq)" > operating.par
echo "mix_p = $&v(xdut.mixp)" >> operating.par
echo "mix_n = $&v(xdut.mixn)" >> operating.par
echo "if_p = $&v(ifp)" >> operating.par
echo "if_n = $&v(ifn)" >> operating.par
echo "iref_v = $&v(iref)" >> operating.par
echo "supply_a = $&i(vsupply)" >> operating.par
.endc
.end
