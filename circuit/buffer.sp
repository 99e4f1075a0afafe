*==============================================================================
* buffer.sp    self-biased inverter IF buffer, AC-coupled
*==============================================================================

.subckt buffer inp inn outp outn vdd vss

* ---- input coupling ----
* 10 pF against about 2.2 pF at the gate node (bottom plate, R2 parasitic and
* Miller) loses 1.8 dB. A smaller cap barely lowers the input load, which the
* gate node limits in series, and it costs gain at the slow corners.
XCIP inp gp cap_cmim w=82u l=82u                         ; 10 pF
XCIN inn gn cap_cmim w=82u l=82u                         ; 10 pF

* ---- inverters ----
* 0.75 mA each at tt, trip point 0.54 V. Every side is its own instance pair so
* the two inverters draw mismatch independently (gain sigma about 0.2 %).
XMNP outp gp vss vss sg13_lv_nmos w=32u  l=0.5u ng=8     ; gm/ID 6.6 at VGS 0.54 V, L 0.5 um (gmid nmos tt)
XMPP outp gp vdd vdd sg13_lv_pmos w=104u l=0.5u ng=26    ; gm/ID 6.4 at VSG 0.66 V, L 0.5 um (gmid pmos tt)
XMNN outn gn vss vss sg13_lv_nmos w=32u  l=0.5u ng=8     ; matched to XMNP
XMPN outn gn vdd vdd sg13_lv_pmos w=104u l=0.5u ng=26    ; matched to XMPP

* ---- self-bias feedback ----
* The midpoint cap sits between midp and midn, so it bypasses differential
* signals only. The common-mode loop (gain near 25) then has no midpoint pole
* and settles without ringing. R2 sets the differential high-pass, which is
* highest at fast_cold (0.74 MHz there).
XR1P outp midp vss rsil w=0.5u l=73.5u b=19              ; 20 kohm, light load on the output
XR2P midp gp   vss rsil w=0.5u l=184u  b=55              ; 140 kohm, high-pass corner
XR1N outn midn vss rsil w=0.5u l=73.5u b=19              ; 20 kohm, matched to XR1P
XR2N midn gn   vss rsil w=0.5u l=184u  b=55              ; 140 kohm, matched to XR2P

* Two caps in anti-parallel put one bottom plate on each midpoint, to keep
* the sides balanced. A larger cap peaks the passband near 3 MHz.
XCMA midp midn cap_cmim w=21u l=21u                      ; 0.66 pF
XCMB midn midp cap_cmim w=21u l=21u                      ; 0.66 pF

* ---- differential output shunt ----
* 10 kohm across the outputs sets the gain with the 1 kohm IF load. It carries
* no bias current and leaves the common-mode loop untouched. 3.2 kohm held the
* fast corner's gain down but left 0.4 dB of margin in the slow, hot draws with
* bcs passives; 10 kohm gives back 1.7 dB there.
XRD outp outn vss rsil w=1u l=719u b=3                   ; 10 kohm

* ---- wire loads ----
* bottom plates, 10 % of each cap_cmim
CwGP gp   vss 1.0p
CwGN gn   vss 1.0p
CwMP midp vss 0.07p
CwMN midn vss 0.07p

.ends buffer
