*==============================================================================
* cmfb.sp    mixer output common-mode feedback
*==============================================================================
.subckt cmfb ifp ifn vcmfb vbn vdd vss

* ---- sense ---------------------------------------------------------------------
* The sense resistors are also the differential load of the mixer, so they
* set its conversion gain.
XRS1 ifp   sense   vss  rsil w=0.5u l=36u b=1             ; 1.0 kohm
XRS2 ifn   sense   vss  rsil w=0.5u l=36u b=1             ; 1.0 kohm

* ---- reference -----------------------------------------------------------------
XR3  vdd     vcmref  vss  rsil w=0.5u l=85.7u b=9         ; 11.6 kohm, 52 uA at 1.2 V
XR4  vcmref  vss     vss  rsil w=0.5u l=85.7u b=9         ; 11.6 kohm

* ---- error amplifier -----------------------------------------------------------
* Output rises with the sense node, so the load current falls.
XMSENSE  mirror  sense   tail  vss  sg13_lv_nmos w=20u l=0.5u ng=4   ; gm/ID 16.5 at 50 uA, L 0.5 um (gmid nmos tt)
XMCMREF  vcmfb   vcmref  tail  vss  sg13_lv_nmos w=20u l=0.5u ng=4   ; as XMSENSE
XMLOADD  mirror  mirror  vdd   vdd  sg13_lv_pmos w=10u l=0.5u ng=2   ; gm/ID 7.5 at 50 uA, L 0.5 um (gmid pmos tt)
XMLOADO  vcmfb   mirror  vdd   vdd  sg13_lv_pmos w=10u l=0.5u ng=2   ; as XMLOADD
XMTAIL   tail    vbn     vss   vss  sg13_lv_nmos w=8u l=1u ng=2      ; two reference units, 100 uA

* ---- estimated wire loads ------------------------------------------------------
Cwifp  ifp    vss  15f                                    ; IF routing from the core
Cwifn  ifn    vss  15f                                    ; IF routing from the core

.ends cmfb
