*==============================================================================
* s2d.sp    single-to-differential stage with steered gain
*==============================================================================
.subckt s2d in outp outn pkp pkn gain vgq vdd vss

* ---- input coupling -----------------------------------------------------------
XCIN   in        gate_in   cap_cmim w=26u l=26u                 $ 1.0 pF, 1.3 dB divider into the four A gates
CwIN   in        vss       101f                                 $ MIM bottom plate, 10 % on the LNA side
XRGA   bias_gate gate_in   vss rsil w=0.5u l=220u b=0           $ 3.0 kohm, corner 45 MHz with XCIN
XRGB   bias_gate gate_ref  vss rsil w=0.5u l=220u b=0           $ same as XRGA so both gates sit at one bias
XCREF  gate_ref  vss       cap_cmim w=36u l=36u                 $ 1.9 pF, AC ground of the B gates

* ---- constant-gm reference ---------------------------------------------------
* The loop sets the gm of XMGM1, one pair finger, to track 1/XRGM. XMGU turns
* that current into vbg for every tail, so the pair gm follows the sheet
* resistance of the loads and gm times R holds over the rsil corners.
XMGM1  gm_gate   gm_gate   vss       vss sg13_lv_nmos w=12u l=0.13u ng=4  $ 4 pair fingers, 250 uA at tt, gm/ID 10.3 at 21 uA/um (gmid nmos tt)
XMGM2  gm_drain  gm_gate   gm_source vss sg13_lv_nmos w=48u l=0.13u ng=16 $ K = 4
XRGM   gm_source vss       vss rsil w=2u l=110u b=0             $ 0.4 kohm, sets gm of XMGM1
XMGP1  gm_drain  gm_drain  vdd vdd sg13_lv_pmos w=128u l=1u ng=32 $ 1 to 1 mirror, low density for a small VSG at 1.08 V
XMGP2  gm_gate   gm_drain  vdd vdd sg13_lv_pmos w=128u l=1u ng=32
XMGP3  vbg       gm_drain  vdd vdd sg13_lv_pmos w=32u l=1u ng=8  $ a quarter into the tail unit
XMGU   vbg       vbg       vss vss sg13_lv_nmos w=4u l=1u ng=1  $ tail unit, 34 uA at tt, gm/ID 8.2 (gmid nmos L 1 um tt)
XCGM   vbg       vss       cap_cmim w=36u l=36u                 $ 1.9 pF bypass

* ---- overdrive trim -----------------------------------------------------------
* The self-biased buffer gains most where VDD stands far above VTN + VTP. The
* two stacked diodes draw a current that rises steeply with that overdrive,
* and XMTRN takes four copies of it out of the tail unit: 48 % at tt, 18 % at
* ss, 1.08 V, -40 C with bcs passives and 76 % at ff, 1.32 V, -40 C with wcs.
* The pair so gives up gain where the buffer has it in excess.
XMTRP  trim      trim      vdd vdd sg13_lv_pmos w=2u l=2u ng=1  $ PMOS threshold replica
XMTRD  trim      trim      vss vss sg13_lv_nmos w=2u l=2u ng=1  $ NMOS threshold replica
XMTRN  vbg       trim      vss vss sg13_lv_nmos w=8u l=2u ng=4  $ 4 copies out of the tail unit

* ---- start-up -----------------------------------------------------------------
* With no current in the loop, XMSUP holds kick high and XMSUK pulls the PMOS
* gates down. Once vbg runs, XMSUN pulls kick low and XMSUK is off.
XMSUP  kick      vss       vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 $ weak pull-up, far below one unit
XMSUN  kick      vbg       vss vss sg13_lv_nmos w=4u l=1u ng=1  $ 1 unit, outruns XMSUP
XMSUK  gm_drain  kick      vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* ---- replica gate bias --------------------------------------------------------
* The replica tail gets 80 % of its mirror current, so it settles in the knee.
* XRREP adds about 0.15 V on top, which sets the main tails near 0.27 V at tt.
* The last 0.03 V of it keeps the tails off the knee, where their gds spreads
* less over the corners (0.30 to 0.47 mS against 0.32 to 0.55 mS) for XMD to
* follow.
XMREFN pmos_gate vbg       vss vss sg13_lv_nmos w=8u l=1u ng=2  $ 2 units, 67 uA at tt
XMREFP pmos_gate pmos_gate vdd vdd sg13_lv_pmos w=50u l=1u ng=5 $ gm/ID 8.3 at 2 uA/um, L 1 um (gmid pmos tt), 13 uA a finger
XMFEED bias_gate pmos_gate vdd vdd sg13_lv_pmos w=40u l=1u ng=4 $ 4 of 5 fingers, 54 uA into the replica
XMREP  bias_gate bias_gate rep_source vss sg13_lv_nmos w=6u l=0.13u ng=2 $ pair finger density, gm/ID 13 at 9 uA/um (gmid nmos tt)
XRREP  rep_source rep_tail vss rsil w=0.5u l=190u b=0           $ 2.7 kohm, tail margin above the knee
XMRTAIL rep_tail vbg       vss vss sg13_lv_nmos w=8u l=1u ng=2  $ 2 units

* ---- cascode rail -------------------------------------------------------------
XRCAS  vdd       cascode   vss rsil w=1u l=29u b=0              $ 210 ohm, filters VDD
XMCAS  cascode   vbg       vss vss sg13_lv_nmos w=4u l=1u ng=1  $ 1 unit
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
*
* Driven from one gate, the pair loses B-side current into the tail's own
* conductance (0.3 to 0.55 mS for XMT near its knee), which left gp 1.0 to
* 2.4 dB under gn. XMD feeds the tail from gate_in with about that
* conductance, so the tail moves at half of gate_in and both drains swing
* alike. XMD is a scaled pair device, so its gm follows the pair's over the
* corners. The tail capacitance is left, because a 20 fF feed capacitor that
* cancelled it cost 0.75 dB of gain and the quad's IM2 follows the amplitude
* imbalance, not the phase.
XMT1   tail1     vbg       vss     vss sg13_lv_nmos w=88u l=1u ng=22     $ 22 units, 20 for the pair and 2 for XMD1, 0.69 mA at tt
XMA1   drain_a1  gate_in   tail1   vss sg13_lv_nmos w=30u l=0.13u ng=10  $ gm/ID 12.8 at 10 uA/um, L 0.13 um (gmid nmos tt), 0.31 mA
XMB1   drain_b1  gate_ref  tail1   vss sg13_lv_nmos w=30u l=0.13u ng=10  $ matches XMA1
XMD1   feed1     gate_in   tail1   vss sg13_lv_nmos w=5.4u l=0.13u ng=2  $ 1.8 pair fingers, 57 uA and gm 0.72 mS at tt, sized on the AC balance
XKD1   vdd       cascode   feed1   vss sg13_lv_nmos w=8u l=0.13u ng=2    $ holds XMD1 at the pair's Vds, so it keeps the pair density
XKLA1  drain_n   cascode   drain_a1 vss sg13_lv_nmos w=40u l=0.13u ng=10 $ low VGS, so the pair keeps its Vds at ss, -40 C
XKVA1  vdd       vss       drain_a1 vss sg13_lv_nmos w=40u l=0.13u ng=10 $ held off, loading only
XKLB1  drain_p   cascode   drain_b1 vss sg13_lv_nmos w=40u l=0.13u ng=10
XKVB1  vdd       vss       drain_b1 vss sg13_lv_nmos w=40u l=0.13u ng=10

XMT2   tail2     vbg       vss     vss sg13_lv_nmos w=88u l=1u ng=22
XMA2   drain_a2  gate_in   tail2   vss sg13_lv_nmos w=30u l=0.13u ng=10
XMB2   drain_b2  gate_ref  tail2   vss sg13_lv_nmos w=30u l=0.13u ng=10
XMD2   feed2     gate_in   tail2   vss sg13_lv_nmos w=5.4u l=0.13u ng=2
XKD2   vdd       cascode   feed2   vss sg13_lv_nmos w=8u l=0.13u ng=2
XKLA2  drain_n   select_load drain_a2 vss sg13_lv_nmos w=40u l=0.13u ng=10
XKVA2  vdd       select_vdd  drain_a2 vss sg13_lv_nmos w=40u l=0.13u ng=10
XKLB2  drain_p   select_load drain_b2 vss sg13_lv_nmos w=40u l=0.13u ng=10
XKVB2  vdd       select_vdd  drain_b2 vss sg13_lv_nmos w=40u l=0.13u ng=10

XMT3   tail3     vbg       vss     vss sg13_lv_nmos w=88u l=1u ng=22
XMA3   drain_a3  gate_in   tail3   vss sg13_lv_nmos w=30u l=0.13u ng=10
XMB3   drain_b3  gate_ref  tail3   vss sg13_lv_nmos w=30u l=0.13u ng=10
XMD3   feed3     gate_in   tail3   vss sg13_lv_nmos w=5.4u l=0.13u ng=2
XKD3   vdd       cascode   feed3   vss sg13_lv_nmos w=8u l=0.13u ng=2
XKLA3  drain_n   select_load drain_a3 vss sg13_lv_nmos w=40u l=0.13u ng=10
XKVA3  vdd       select_vdd  drain_a3 vss sg13_lv_nmos w=40u l=0.13u ng=10
XKLB3  drain_p   select_load drain_b3 vss sg13_lv_nmos w=40u l=0.13u ng=10
XKVB3  vdd       select_vdd  drain_b3 vss sg13_lv_nmos w=40u l=0.13u ng=10

XMT4   tail4     vbg       vss     vss sg13_lv_nmos w=88u l=1u ng=22
XMA4   drain_a4  gate_in   tail4   vss sg13_lv_nmos w=30u l=0.13u ng=10
XMB4   drain_b4  gate_ref  tail4   vss sg13_lv_nmos w=30u l=0.13u ng=10
XMD4   feed4     gate_in   tail4   vss sg13_lv_nmos w=5.4u l=0.13u ng=2
XKD4   vdd       cascode   feed4   vss sg13_lv_nmos w=8u l=0.13u ng=2
XKLA4  drain_n   select_load drain_a4 vss sg13_lv_nmos w=40u l=0.13u ng=10
XKVA4  vdd       select_vdd  drain_a4 vss sg13_lv_nmos w=40u l=0.13u ng=10
XKLB4  drain_p   select_load drain_b4 vss sg13_lv_nmos w=40u l=0.13u ng=10
XKVB4  vdd       select_vdd  drain_b4 vss sg13_lv_nmos w=40u l=0.13u ng=10

* ---- loads --------------------------------------------------------------------
XRLP   pkp       drain_p   vss rsil w=3u l=80u b=0              $ 188 ohm, peaked by the external ind_q10 (4 nH)
XRLN   pkn       drain_n   vss rsil w=3u l=80u b=0
CwDP   drain_p   vss       20f                                  $ drain wiring
CwDN   drain_n   vss       20f

* ---- low-range level keeper ---------------------------------------------------
* In the low range units 2 to 4 dump to VDD, so these sinks draw the same
* three half-tails through each load with no signal, and the drains keep the
* high-range level. Their cascodes load both ranges alike.
XMSKP  keep_p    vbg       vss     vss sg13_lv_nmos w=112u l=1u ng=28    $ 28 units match 30 at its higher Vds
XKSKP  drain_p   select_vdd keep_p vss sg13_lv_nmos w=40u l=0.13u ng=10  $ cascode size, off in the high range
XMSKN  keep_n    vbg       vss     vss sg13_lv_nmos w=112u l=1u ng=28
XKSKN  drain_n   select_vdd keep_n vss sg13_lv_nmos w=40u l=0.13u ng=10

* ---- quad gate coupling -------------------------------------------------------
XCQP   drain_p   outp      cap_cmim w=14u l=14u                 $ 0.29 pF, corner 480 MHz with XRQP (tt)
XCQN   drain_n   outn      cap_cmim w=14u l=14u
CwQP   drain_p   vss       29f                                  $ MIM bottom plate, 10 %, on the drain side
CwQN   drain_n   vss       29f
XRQP   outp      vgq       vss rsil w=0.5u l=72u b=0            $ 1.0 kohm to the quad gate bias
XRQN   outn      vgq       vss rsil w=0.5u l=72u b=0
.ends s2d
