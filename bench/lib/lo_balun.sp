*==============================================================================
* lo_balun.sp    lumped 1:2 LO balun, Q 10, worst-case imbalance
*==============================================================================
.subckt lo_balun in lop lon vss flo=2.85e9 imbal=1.18 lskew=17n lpri=5n lhalf=5n

.param kps    = 0.95
.param khalf  = 0.95

* ---- windings ----------------------------------------------------------------
* Each winding carries a series R for Q 10 at flo, so pass flo from the deck.
Lp   in    pri   {lpri}
Rp   pri   vss   {6.2832*flo*lpri/10}
Ls1  lop   sec1  {lhalf*imbal}
Rs1  sec1  vss   {6.2832*flo*lhalf*imbal/10}
Ls2  vss   sec2  {lhalf/imbal}
Rs2  sec2  lon   {6.2832*flo*lhalf/imbal/10}
K1   Lp    Ls1   {kps}
K2   Lp    Ls2   {kps}
K3   Ls1   Ls2   {khalf}

* ---- imbalance -----------------------------------------------------------------
* Unequal secondary halves give the 1.5 dB and the shunt inductor on lon gives
* the 2 degrees, both read at the secondary with the mixer as load. The model
* is valid from 1.98 to 3.68 GHz.
Lskew lon  vss   {lskew}

.ends lo_balun
