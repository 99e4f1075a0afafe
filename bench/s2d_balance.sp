docmixfe quad gate balance testbench
*==============================================================================
* s2d_balance.sp    RF balance at the quad gates, high range
*==============================================================================
.include ../circuit/docmixfe.sp
.include lib/lo_balun.sp
.include lib/if_load.sp

* ---- sources ----------------------------------------------------------------
Vsupply vdd     0       {vdd}
Iref    vdd     iref    50u
Vrf     rf_emf  0       dc 0 ac 1
Rrf     rf_emf  rfin    50
Rlo     lo_in   0       50
* LO off, so the windings take their Q 10 loss at the band centre
Xbalun  lo_in lop lon 0                             lo_balun flo=2.85e9
Vgain   gain_drive 0    {vdd}
Rgain   gain_drive gain 1k

* ---- device under test and IF load ------------------------------------------
Xdut    rfin lop lon ifp ifn gain iref vdd 0        docmixfe
Xload   ifp ifn 0                                   if_load

.control
set num_threads=1

* The first and last points are the band edges. The phase is that of
* -v(gp)/v(gn), so zero means exactly opposite gates.
ac lin 35 2.0e9 3.7e9
let ratio      = -v(xdut.gp)/v(xdut.gn)
let amp_db     = db(ratio)
let phase_deg  = 180/pi*cph(ratio)
let stage_db   = db((v(xdut.gp) - v(xdut.gn))/v(xdut.lna_out))
let chain_db   = db((v(xdut.gp) - v(xdut.gn))/(0.5*v(rf_emf)))
let last       = length(ratio) - 1
let amp_low    = amp_db[0]
let phase_low  = phase_deg[0]
let amp_high   = amp_db[last]
let phase_high = phase_deg[last]
let gain_low   = stage_db[0]
let gain_high  = stage_db[last]
let chain_low  = chain_db[0]
let chain_high = chain_db[last]
let amp_worst  = vecmax(abs(amp_db))
echo "gate_amp_2g0_db = $&amp_low"
echo "gate_phase_2g0_deg = $&phase_low"
echo "gate_amp_3g7_db = $&amp_high"
echo "gate_phase_3g7_deg = $&phase_high"
echo "gate_amp_worst_db = $&amp_worst"
echo "s2d_gain_2g0_db = $&gain_low"
echo "s2d_gain_3g7_db = $&gain_high"
echo "gate_gain_2g0_db = $&chain_low"
echo "gate_gain_3g7_db = $&chain_high"
.endc
.end
