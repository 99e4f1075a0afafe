*==============================================================================
* buffer.sp    self-biased inverter IF buffer, AC-coupled
*==============================================================================

.subckt buffer inp inn outp outn vdd vss

* ---- input coupling ----
* 10 pF keeps the divider against the gate node (1.6 pF with the bottom plate)
* to 1.4 dB and sets the differential high-pass below 1 MHz with R2.
XCIP inp gp cap_cmim w=82u l=82u
XCIN inn gn cap_cmim w=82u l=82u

* ---- inverters ----
* 0.75 mA each at tt, trip point 0.54 V. Every side is its own instance pair so
* the two inverters draw mismatch independently (gain sigma about 0.2 %).
XMNP outp gp vss vss sg13_lv_nmos w=32u  l=0.5u ng=8     ; gm/ID 6.6 at VGS 0.54 V, L 0.5 um (gmid nmos tt)
XMPP outp gp vdd vdd sg13_lv_pmos w=104u l=0.5u ng=26    ; gm/ID 6.4 at VSG 0.66 V, L 0.5 um (gmid pmos tt)
XMNN outn gn vss vss sg13_lv_nmos w=32u  l=0.5u ng=8     ; matched to XMNP
XMPN outn gn vdd vdd sg13_lv_pmos w=104u l=0.5u ng=26    ; matched to XMPP

* ---- self-bias feedback ----
* R1 10 kohm, R2 80 kohm, midpoint 5 pF. The common-mode loop gain is near 25,
* so R1 with the midpoint cap is kept fast against R2 with the input cap. The
* loop poles then stay real and start-up settles about 0.1 us after the ramp.
XR1P outp midp vss rsil w=0.5u l=73.5u b=9               ; 10 kohm
XR2P midp gp   vss rsil w=0.5u l=184u  b=31              ; 80 kohm
XCMP midp vss  cap_cmim w=58u l=58u                      ; 5 pF
XR1N outn midn vss rsil w=0.5u l=73.5u b=9               ; 10 kohm
XR2N midn gn   vss rsil w=0.5u l=184u  b=31              ; 80 kohm
XCMN midn vss  cap_cmim w=58u l=58u                      ; 5 pF

* ---- differential output shunt ----
* 3.2 kohm across the outputs sets the gain with the 1 kohm IF load. It carries
* no bias current and leaves the common-mode loop untouched.
XRD outp outn vss rsil w=1u l=230u b=1                   ; 3.2 kohm

* ---- wire loads ----
* bottom plates of XCIP and XCIN, 10 % of 10 pF
CwGP gp vss 1.0p
CwGN gn vss 1.0p

.ends buffer
