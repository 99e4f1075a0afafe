*==============================================================================
* s2d.sp    single-to-differential stage with steered gain
*==============================================================================
.subckt s2d in outp outn pkp pkn gain vbn vgq vdd vss

* ---- input coupling -----------------------------------------------------------
XCIN   in        gate_in   cap_cmim w=26u l=26u                 $ 1.0 pF, 1.3 dB divider into the four A gates
CwIN   in        vss       101f                                 $ MIM bottom plate, 10 % on the LNA side
XRGA   bias_gate gate_in   vss rsil w=0.5u l=220u b=0           $ 3.0 kohm, corner 45 MHz with XCIN
XRGB   bias_gate gate_ref  vss rsil w=0.5u l=220u b=0           $ same as XRGA so both gates sit at one bias
XCREF  gate_ref  vss       cap_cmim w=36u l=36u                 $ 1.9 pF, AC ground of the B gates

* ---- replica gate bias --------------------------------------------------------
* The replica tail gets 80 % of its mirror current, so it settles in the knee.
* XRREP adds about 0.1 V on top, which sets the main tails near 0.24 V at tt.
XMREFN pmos_gate vbn       vss vss sg13_lv_nmos w=8u l=1u ng=2  $ 2 reference copies, 100 uA
XMREFP pmos_gate pmos_gate vdd vdd sg13_lv_pmos w=50u l=1u ng=5 $ gm/ID 8.3 at 2 uA/um, L 1 um (gmid pmos tt), 20 uA a finger
XMFEED bias_gate pmos_gate vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ 4 of 5 fingers, 80 uA into the replica
XMREP  bias_gate bias_gate rep_source vss sg13_lv_nmos w=6u l=0.13u ng=2 $ pair finger density, gm/ID 12 at 13 uA/um (gmid nmos tt)
XRREP  rep_source rep_tail vss rsil w=0.5u l=100u b=0           $ 1.4 kohm, tail margin above the knee
XMRTAIL rep_tail vbn       vss vss sg13_lv_nmos w=8u l=1u ng=2  $ 2 copies, 100 uA capacity

* ---- cascode rail -------------------------------------------------------------
XRCAS  vdd       cascode   vss rsil w=1u l=29u b=0              $ 210 ohm, 12 mV drop, filters VDD
XMCAS  cascode   vbn       vss vss sg13_lv_nmos w=4u l=1u ng=1  $ 1 copy, 50 uA
XCCAS  cascode   vss       cap_cmim w=36u l=36u                 $ 1.9 pF bypass

* ---- gain decode --------------------------------------------------------------
XMI1N  gain_n    gain      vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ static logic, small gate load on GAIN
XMI1P  gain_n    gain      vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 2x for a mid-rail trip point
XMI2N  gain_buf  gain_n    vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMI2P  gain_buf  gain_n    vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* The select drivers run from the cascode rail, so an enabled cascode gate sits
* at the rail and a disabled one at VSS.
XMSLN  select_load gain_n   vss     vss sg13_lv_nmos w=1u l=0.13u ng=1 $ pulls a select line to VSS
XMSLP  select_load gain_n   cascode vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ passes the rail, well at VDD
XMSVN  select_vdd  gain_buf vss     vss sg13_lv_nmos w=1u l=0.13u ng=1
XMSVP  select_vdd  gain_buf cascode vdd sg13_lv_pmos w=4u l=0.13u ng=1
XCSL   select_load vss      cap_cmim w=26u l=26u                $ 1 pF, RF ground of the cascode gates
XCSV   select_vdd  vss      cap_cmim w=26u l=26u

* ---- pair units ---------------------------------------------------------------
* Units 2 to 4 repeat unit 1. Unit 1 always feeds the load, and its VDD
* cascodes are kept, held off, so every unit loads its pair drains alike.
XMT1   tail1     vbn       vss     vss sg13_lv_nmos w=80u l=1u ng=20     $ 20 copies of vbn, 0.90 mA at Vds 0.24 V, gm/ID 7.3 (gmid nmos L 1 um tt)
XMA1   drain_a1  gate_in   tail1   vss sg13_lv_nmos w=30u l=0.13u ng=10  $ gm/ID 11.8 at 15 uA/um, L 0.13 um (gmid nmos tt), 0.45 mA
XMB1   drain_b1  gate_ref  tail1   vss sg13_lv_nmos w=30u l=0.13u ng=10  $ matches XMA1
XKLA1  drain_n   cascode   drain_a1 vss sg13_lv_nmos w=30u l=0.13u ng=10 $ pair size, wider costs load capacitance
XKVA1  vdd       vss       drain_a1 vss sg13_lv_nmos w=30u l=0.13u ng=10 $ held off, loading only
XKLB1  drain_p   cascode   drain_b1 vss sg13_lv_nmos w=30u l=0.13u ng=10
XKVB1  vdd       vss       drain_b1 vss sg13_lv_nmos w=30u l=0.13u ng=10

XMT2   tail2     vbn       vss     vss sg13_lv_nmos w=80u l=1u ng=20
XMA2   drain_a2  gate_in   tail2   vss sg13_lv_nmos w=30u l=0.13u ng=10
XMB2   drain_b2  gate_ref  tail2   vss sg13_lv_nmos w=30u l=0.13u ng=10
XKLA2  drain_n   select_load drain_a2 vss sg13_lv_nmos w=30u l=0.13u ng=10
XKVA2  vdd       select_vdd  drain_a2 vss sg13_lv_nmos w=30u l=0.13u ng=10
XKLB2  drain_p   select_load drain_b2 vss sg13_lv_nmos w=30u l=0.13u ng=10
XKVB2  vdd       select_vdd  drain_b2 vss sg13_lv_nmos w=30u l=0.13u ng=10

XMT3   tail3     vbn       vss     vss sg13_lv_nmos w=80u l=1u ng=20
XMA3   drain_a3  gate_in   tail3   vss sg13_lv_nmos w=30u l=0.13u ng=10
XMB3   drain_b3  gate_ref  tail3   vss sg13_lv_nmos w=30u l=0.13u ng=10
XKLA3  drain_n   select_load drain_a3 vss sg13_lv_nmos w=30u l=0.13u ng=10
XKVA3  vdd       select_vdd  drain_a3 vss sg13_lv_nmos w=30u l=0.13u ng=10
XKLB3  drain_p   select_load drain_b3 vss sg13_lv_nmos w=30u l=0.13u ng=10
XKVB3  vdd       select_vdd  drain_b3 vss sg13_lv_nmos w=30u l=0.13u ng=10

XMT4   tail4     vbn       vss     vss sg13_lv_nmos w=80u l=1u ng=20
XMA4   drain_a4  gate_in   tail4   vss sg13_lv_nmos w=30u l=0.13u ng=10
XMB4   drain_b4  gate_ref  tail4   vss sg13_lv_nmos w=30u l=0.13u ng=10
XKLA4  drain_n   select_load drain_a4 vss sg13_lv_nmos w=30u l=0.13u ng=10
XKVA4  vdd       select_vdd  drain_a4 vss sg13_lv_nmos w=30u l=0.13u ng=10
XKLB4  drain_p   select_load drain_b4 vss sg13_lv_nmos w=30u l=0.13u ng=10
XKVB4  vdd       select_vdd  drain_b4 vss sg13_lv_nmos w=30u l=0.13u ng=10

* ---- loads --------------------------------------------------------------------
XRLP   pkp       drain_p   vss rsil w=3u l=80u b=0              $ 188 ohm, peaked by the external ind_q10 (4 nH)
XRLN   pkn       drain_n   vss rsil w=3u l=80u b=0
CwDP   drain_p   vss       20f                                  $ drain wiring
CwDN   drain_n   vss       20f

* ---- quad gate coupling -------------------------------------------------------
XCQP   drain_p   outp      cap_cmim w=14u l=14u                 $ 0.29 pF, corner 480 MHz with XRQP (tt)
XCQN   drain_n   outn      cap_cmim w=14u l=14u
CwQP   drain_p   vss       29f                                  $ MIM bottom plate, 10 %, on the drain side
CwQN   drain_n   vss       29f
XRQP   outp      vgq       vss rsil w=0.5u l=72u b=0            $ 1.0 kohm to the quad gate bias
XRQN   outn      vgq       vss rsil w=0.5u l=72u b=0
.ends s2d
