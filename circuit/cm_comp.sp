*==============================================================================
* cm_comp.sp    common-mode loop compensation
*==============================================================================
* A cell of its own beside cmfb, so the loop bench can cut the loop between
* the error amplifier and the load gates with the Miller capacitors on the
* load side, as in the closed loop.
.subckt cm_comp vcmfb ifp ifn vss

* Miller capacitors around the load for common mode only. vcmfb is a virtual
* ground for the IF, so each capacitor loads its output like 1.2 pF to vss,
* and the differential pole stays above 240 MHz. The rsil zero resistors keep
* the right-half-plane zero away at the LO-off load current.
XC1  vcmfb  zp   cap_cmim w=28u l=28u                     ; 1.18 pF
XR1  zp     ifp  vss  rsil w=0.5u l=54u b=3               ; 3.0 kohm
XC2  vcmfb  zn   cap_cmim w=28u l=28u                     ; 1.18 pF
XR2  zn     ifn  vss  rsil w=0.5u l=54u b=3               ; 3.0 kohm

* ---- estimated wire loads ------------------------------------------------------
Cwzp   zp     vss  0.18p                                  ; MIM bottom plate, 15 %
Cwzn   zn     vss  0.18p                                  ; MIM bottom plate, 15 %

.ends cm_comp
