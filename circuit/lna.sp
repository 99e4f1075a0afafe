*==============================================================================
* lna.sp    inverter LNA with resistive feedback
*==============================================================================
.subckt lna rfin out vdd vss

* ---- input --------------------------------------------------------------------
XCIN   rfin     gate     cap_cmim w=51u l=51u                  $ 3.9 pF DC block, -11 ohm at 3.7 GHz
CwIN   rfin     vss      390f                                  $ MIM bottom plate, 10 %, on the pad side
CwG    gate     vss      10f                                   $ gate wiring

* ---- feedback -----------------------------------------------------------------
* The series inductor raises the feedback impedance toward 3.7 GHz. Against Rf
* alone it adds 5 dB of gain there and 2 dB of S11 margin at tt.
XRF    out      feedback vss rsil w=1u l=22.3u b=0             $ 162 ohm (tt), 216 ohm (slow_hot)
XLF    feedback gate     ind_q10 lval=4.7n                     $ Q 10 at 2.85 GHz, adds 8 ohm

* ---- inverter -----------------------------------------------------------------
XMN    out      gate     vss vss sg13_lv_nmos w=140u l=0.2u ng=70 $ gm/ID 10, 2.8 mA (own sweep, tt)
XMP    out      gate     vdd vdd sg13_lv_pmos w=192u l=0.2u ng=96 $ gm/ID 7, trip point 0.54 V (tt)
CwOUT  out      vss      10f                                   $ output wiring
.ends lna
