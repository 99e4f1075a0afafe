*==============================================================================
* lna.sp    inverter LNA with resistive feedback
*==============================================================================
.subckt lna rfin out vbn vdd vss

* ---- input --------------------------------------------------------------------
* The series inductor cancels most of the gate and Miller capacitance across the
* band. Without it S11 at 3.7 GHz reads about -6 dB at slow_hot.
XLIN   rfin      pad       ind_q10 lval=1.7n                     $ +40 ohm at 3.7 GHz, 3 ohm loss
XCIN   pad       gate      cap_cmim w=45u l=45u                  $ 3.0 pF DC block
CwIN   pad       vss       304f                                  $ MIM bottom plate, 10 %, on the pad side
CwG    gate      vss       10f                                   $ gate wiring

* ---- feedback -----------------------------------------------------------------
XRF    out       feedback  vss rsil w=1u l=32u b=0               $ 230 ohm (tt), lifts 2.0 GHz gain and the bcs match
XLF    feedback  gate      ind_q10 lval=3.3n                     $ less lift at 3.7 GHz, flatter over the band

* ---- inverter -----------------------------------------------------------------
XMN    out       gate      vss vss sg13_lv_nmos w=140u l=0.2u ng=70 $ gm/ID 10 at 18 uA/um, L 0.2 um (gmid nmos tt)
XMP    out       pmos_gate vdd vdd sg13_lv_pmos w=192u l=0.2u ng=96 $ gm/ID 7.1 at 13 uA/um, L 0.2 um (gmid pmos tt)
CwOUT  out       vss       10f                                   $ output wiring

* ---- PMOS current source ------------------------------------------------------
* XMP mirrors XMPR 24 to 1, so the inverter draws 2.2 to 2.8 mA at every corner
* and the NMOS finds its own gate voltage through XRF. A self-biased inverter
* spreads 11 to 1 in current over the corners, which moves Re(Zin) out of the
* match window at both ends.
XMNR   pmos_bias vbn       vss vss sg13_lv_nmos w=8u l=1u ng=2   $ 2 reference copies, 100 uA
XMPR   pmos_bias pmos_bias vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4 $ 4 fingers of XMP
XRP    pmos_bias pmos_gate vss rsil w=0.5u l=300u b=0            $ 4.2 kohm, corner near 60 MHz with XCP and XMP
XCP    gate      pmos_gate cap_cmim w=16u l=16u                  $ 0.38 pF, couples the input to XMP
CwP    pmos_gate vss       38f                                   $ MIM bottom plate, 10 %, on the PMOS gate side
.ends lna
