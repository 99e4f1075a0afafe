*==============================================================================
* bias.sp    reference mirror and quad gate bias replica
*==============================================================================

* ---- quad replica ----
* The replica must match one quad device and its current. Change it here only:
*   wq, lq, ngq   replica device: four quad devices, w=96u l=0.3u ng=32
*   nq            PMOS mirror units of 12.5 uA feeding it: 4 (50 uA)
.subckt bias iref vbn vgq vdd vss wq=96u lq=0.3u ngq=32 nq=4

* ---- reference ----
* The bench current runs through XRI into the diode, so vbn is exactly the
* gate of the reference unit that the LNA, CMFB and replica mirrors copy.
XRI   iref vbn vss rsil w=1u l=10u b=0                   ; about 80 ohm, 4 mV at 50 uA
XMREF vbn  vbn vss vss sg13_lv_nmos w=4u l=1u ng=1       ; reference unit, 50 uA, gm/ID 7.0 at VGS 0.51 V, L 1 um (gmid nmos tt)
XCBN  vbn  vss cap_cmim w=52u l=52u                      ; 4 pF bypass

* ---- PMOS mirror ----
XMNC  pg   vbn vss vss sg13_lv_nmos w=4u l=1u ng=1       ; one reference copy, 50 uA
XMPD  pg   pg  vdd vdd sg13_lv_pmos w=16u l=1u ng=4      ; 4 units of 12.5 uA, gm/ID 6.9 at VSG 0.62 V, L 1 um (gmid pmos tt)
XMPQ  vgq  pg  vdd vdd sg13_lv_pmos w={4u*nq} l=1u ng={nq} ; nq units into the replica

* ---- replica ----
XMQ   vgq  vgq vss vss sg13_lv_nmos w={wq} l={lq} ng={ngq} ; four quad devices at 12.5 uA each, VGQ 0.29 V at tt, gm/ID 26 (gmid nmos tt)
XCGQ  vgq  vss cap_cmim w=52u l=52u                      ; 4 pF bypass

.ends bias
