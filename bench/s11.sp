docmixfe input match testbench
*==============================================================================
* s11.sp    input reflection over the band, both ranges
*==============================================================================
.include ../circuit/docmixfe.sp
.include lib/lo_balun.sp
.include lib/if_load.sp

* ---- sources ----------------------------------------------------------------
* LO held off through the balun, so both quad pairs sit at their idle current.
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

* With a 1 V EMF behind 50 ohm, S11 = 2 v(rfin) - 1.
ac lin 35 2.0e9 3.7e9
let s11_curve = db(2*v(rfin) - 1)
write s11_high.raw s11_curve
let zin = 50*v(rfin)/(1 - v(rfin))
let s11_worst = vecmax(s11_curve)
let rezin = real(zin[length(zin) - 1])
set s11_high = "$&s11_worst"
set rezin_high = "$&rezin"

alter vgain dc = 0
ac lin 35 2.0e9 3.7e9
let s11_curve = db(2*v(rfin) - 1)
write s11_low.raw s11_curve
let s11_low = vecmax(s11_curve)
let s11_worst = s11_low
if $s11_high > s11_low
  let s11_worst = $s11_high
end
echo "s11_db = $&s11_worst"
echo "s11_hi_db = $s11_high"
echo "s11_lo_db = $&s11_low"
echo "rezin_3g7_ohm = $rezin_high"
.endc
.end
