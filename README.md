# docmixfe

docmixfe is a 2.0 to 3.7 GHz receive front end IP for IHP SG13G2. A single-ended 50 ohm RF input
drives an inverter LNA with resistive feedback, an inductively peaked single-to-differential
stage (S2D) with a 12 dB gain range, and a source-driven switched-gm double-balanced mixer. The LO
reaches the quad's sources through an external 1:2 balun, so each transconductor is switched through
its source. A PMOS load with resistive common-mode sensing and one error amplifier sets the mixer
output common mode, and two self-biased inverters buffer the 20 MHz IF into the load. Every block is
an ngspice subcircuit on sg13_lv MOS, rsil and cap_cmim, sized from the gm/ID tables in `gmid/`.
The mixer quad and its PMOS load are drawn by a gdstk script, and every gain and isolation run
simulates their extraction inside the whole circuit.

## 1 Block diagram

```
          VDD                          LOP  LON (balun secondary, centre tap at VSS)
           |                             |    |
 RFIN --||-+-[LNA]--+--||--[S2D x4 units, steered]==||==[quad M1..M4]====[PMOS load]==||==[buffer]==> IFP/IFN
        Cin  |  Rf  |            |  Lp Q10               ^      |  ^          | sense R      1 kohm diff
             +-/\/\-+          GAIN                      | VGQ  |  +--[CMFB EA]+--- VCMREF   + 1 pF/side
 IREF --> [bias tree] --> LNA mirror, EA tail, quad gate bias (VGQ replica)
 constant-gm reference (rsil) --> S2D tails, replica and level keeper
```

The blocks are one file each in `circuit/`, and `circuit/docmixfe.sp` holds the instances only.

| Block   | File          | Contents                                                              |
|---------|---------------|-----------------------------------------------------------------------|
| lna     | `lna.sp`      | input inductor and DC block, inverter (L 0.2 um) with its PMOS current mirror-set, rsil feedback with a Q 10 inductor |
| s2d     | `s2d.sp`      | coupling cap, constant-gm tail reference with overdrive trim, replica gate bias, four pair units with steering cascodes, low-range level keeper, GAIN decode, quad-gate high-pass |
| mixer   | `mixer.sp`    | quad M1..M4 (24u/0.3u), PMOS load pair: exactly the drawn core        |
| cmfb    | `cmfb.sp`     | 1 kohm rsil sense resistors, VCMREF divider, NMOS-input error amplifier |
| cm_comp | `cm_comp.sp`  | common-mode Miller compensation, 1.18 pF and 3 kohm a side            |
| buffer  | `buffer.sp`   | two AC-coupled inverters (L 0.5 um), split self-bias with bypassed midpoint |
| bias    | `bias.sp`     | IREF reference unit (vbn), VGQ replica of four quad devices          |
| ind_q10 | `ind_q10.sp`  | lumped inductor, series and shunt loss for Q 9.8 to 10.2 over 2.0 to 3.7 GHz |

The layout script is `layout/mixer_core.py`. It writes `build/layout/mixer.gds`, which is never
committed.

## 2 Ports

The IP has the following ports.

| Port     | Type   | Description                                                           |
|----------|--------|-----------------------------------------------------------------------|
| RFIN     | input  | single-ended 50 ohm RF, DC-blocked on chip                            |
| LOP, LON | input  | quad sources, driven by the balun secondary, DC return to VSS         |
| IFP, IFN | output | differential IF, for 1 kohm differential and 1 pF per side to VSS     |
| GAIN     | input  | CMOS level, 1 selects the high range                                  |
| IREF     | input  | 50 uA sunk from the bench                                             |
| VDD, VSS | supply | 1.08 to 1.32 V                                                        |

## 3 Results

The figures below come from one sign-off run, `make test` (`signoff run` of every configuration in
`signoff/`) in a clean clone of commit 12e9861 with `.ci/run` (signoff 1.6c), on an 8-core machine
with AMD EPYC cores. All three sign-offs ended in SIGNOFF PASS. The mixer core is the extracted layout (Magic, capacitance only, parallel
fingers joined as in section 5) inside the whole circuit in every run; every other block is a
schematic on transistors with estimated wire loads. The model rows come from the Verilog-A model
(`model/docmixfe.va`), whose terms the same run fitted from block simulations of that circuit at
the same corner and band edge. The first table gives the worst case of each row.

| Row            | Specification        | Worst                 | Where                              | View                    | Status          |
|----------------|----------------------|-----------------------|------------------------------------|-------------------------|-----------------|
| cg_hi_typ      | at least 24 dB       | 30.46 dB              | tt, 3.7 GHz (31.31 at 2.0)         | extracted core in chain | met             |
| cg_hi          | at least 21 dB       | 23.69 dB              | slow_hot, 3.7 GHz                  | extracted core in chain | met             |
| cg_hi_mc       | at least 21 dB       | 22.78 dB              | slow_hot, 3.7 GHz, 20 seeds        | extracted core in chain | met             |
| gain_step      | 10 to 14 dB          | 11.55 to 11.88 dB     | tt, 3.7 GHz (lowest)               | extracted core in chain | met             |
| s11            | at most -9 dB        | -13.01 dB             | slow_hot                           | extracted core in chain | met             |
| lo_rf_iso      | at least 50 dB       | 92.8 dB               | tt, 3.7 GHz                        | extracted core in chain | met             |
| lo_rf_iso_mc   | at least 50 dB       | 92.1 dB               | slow_hot, 3.7 GHz, 20 seeds        | extracted core in chain | met             |
| core_lo_rf_iso | at least 50 dB       | 92.8 dB               | tt, 3.7 GHz (mixer_core)           | extracted core in chain | met             |
| power          | at most 24 mW        | 10.75 mW              | tt, 3.7 GHz                        | extracted core in chain | met             |
| iip2_yield     | 95 % of 100 draws    | 100 %                 | every corner and band edge; lowest draw +26.3 dBm at slow_cold, 2.0 GHz | model | met |
| model_cg_hi    | at most 1 dB         | 0.21 dB               | slow_cold, 2.0 GHz                 | model against extracted core in chain | met |
| model_cg_lo    | at most 1 dB         | 0.21 dB               | slow_cold, 3.7 GHz                 | model against extracted core in chain | met |
| cmfb_pm        | at least 45 deg      | 63.2 deg              | fast_cold, LO off                  | extracted core in chain | met             |
| startup_lna    | at most 2 us         | 0 us                  | settled by the end of the ramp     | extracted core in chain | met             |
| startup_buffer | at most 2 us         | 0.25 us               | slow_hot                           | extracted core in chain | met             |
| startup_cm     | at most 2 us         | 0 us                  | settled by the end of the ramp     | extracted core in chain | met             |
| nf_dsb (stretch) | at most 5 dB       | 11.25 dB (estimate)   | tt, held-phase .noise              | extracted core in chain | missed, stretch |
| iip3_lo (stretch) | at least -10 dBm  | -9.12 dBm             | slow_hot, 2.0 GHz                  | model                   | met, stretch    |
| iip2_model_nominal (project row) | at least +28 dBm | +50.56 dBm | fast_cold, 2.0 GHz               | model                   | met             |
| startup_s2d (project row) | at most 2 us | 0.165 us            | slow_hot                           | extracted core in chain | met             |
| cg_hi (project row, ss 1.08 V bcs, -40 and 85 C) | at least 21 dB | 22.95 dB | 85 C, 3.7 GHz        | extracted core in chain | met             |
| cg_hi_mc (project row, ss 1.08 V 85 C bcs) | at least 21 dB | 22.40 dB | 3.7 GHz, 20 seeds           | extracted core in chain | met             |

The same run gives these figures per corner (2.0 / 3.7 GHz where the row has a frequency).

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| cg_hi (dB) | 31.31 / 30.46 | 26.93 / 23.69 | 29.21 / 29.06 | 33.22 / 35.84 |
| gain_step (dB) | 11.76 / 11.55 | 11.70 / 11.58 | 11.86 / 11.68 | 11.88 / 11.62 |
| s11, worst (dB) | -20.25 | -13.01 | -24.30 | -17.32 |
| lo_rf_iso (dB) | 101.1 / 92.8 | 99.8 / 93.0 | 103.2 / 94.7 | 104.1 / 93.4 |
| cmfb_pm (deg) | 71.9 | 79.3 | 72.6 | 63.2 |
| startup_buffer (us) | 0.157 | 0.254 | 0.128 | 0.080 |
| startup_s2d (us) | 0.104 | 0.165 | 0.135 | 0.061 |
| power at 3.7 GHz (mW) | 10.75 | | | |
| model IIP2 yield (share of 100 draws) | 1.00 / 1.00 | 1.00 / 1.00 | 1.00 / 1.00 | 1.00 / 1.00 |
| model nominal IIP2 (dBm) | +52.24 / +63.07 | +68.08 / +51.37 | +65.69 / +53.47 | +50.56 / +59.93 |
| model minus transistor gain, high / low (dB) | 0.11, 0.10 / 0.10, 0.12 | 0.19, 0.18 / 0.12, 0.13 | 0.21, 0.21 / 0.20, 0.21 | 0.08, 0.07 / 0.11, 0.11 |
| model iip3_lo (dBm) | -7.41 / -7.31 | -9.12 / -7.70 | -7.71 / -7.86 | -5.79 / -7.55 |

The planted faults are caught: the swapped error-amplifier inputs read the whole run on startup_cm,
one quad device at half width (drawn and entered alike, so LVS still matches) takes the model's
nominal IIP2 to +6.8 to +13.7 dBm at every corner and band edge, and the quad drain moved to the wrong
IF rail fails lvs of the drawn core. The noise figure is an estimate from .noise with the LO held in
each phase, because ngspice has no periodic noise analysis. The datasheet, `doc/datasheet.rst`,
gives both ranges at every corner with the plots, from this run and the records below.

### 3.1 Model

`model/docmixfe.va` (OpenVAF, continuous time only) has the IP's ports. It carries the input
admittance, the RF gain of each range with its compression, the S2D output imbalance as a common
mode at the quad gates, LO switching as a smooth function of the LOP and LON voltages with each pin
drawing the quad's fitted source current, each phase's transconductance with its second-order
terms, the mixer output admittance, the common-mode path through a fitted 20 MHz transfer, the
buffer with its own second- and third-order terms, the output stage, and white-noise sources from
the held-phase noise split of section 3.3 (an estimate). The `model` bench (`model/bench.py`, one
run a corner and band edge) fits every term from block simulations of the whole circuit in place,
then runs the transistor circuit and the model in the conversion testbench (200 ns records on
trapezoidal steps, two 50 ns windows within 0.05 dB) and prints both. The table gives model / transistor figures of the
run above.

| Corner | frf | cg_hi (dB) | cg_lo (dB) | LO peak LOP (V) | LO peak LON (V) | LOP-LON phase (deg) | Quad current (mA) | iip3_lo (dBm) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.0 GHz | 31.21 / 31.31 | 19.45 / 19.55 | 0.275 / 0.277 | 0.231 / 0.233 | 178.3 / 178.3 | 0.897 / 0.884 | -7.41 | 75 |
| tt | 3.7 GHz | 30.36 / 30.46 | 18.80 / 18.91 | 0.313 / 0.317 | 0.265 / 0.267 | 177.8 / 177.9 | 1.132 / 1.121 | -7.31 | 119 |
| slow_hot | 2.0 GHz | 26.74 / 26.93 | 15.05 / 15.23 | 0.286 / 0.287 | 0.240 / 0.242 | 178.3 / 178.4 | 0.717 / 0.706 | -9.12 | 82 |
| slow_hot | 3.7 GHz | 23.58 / 23.69 | 11.98 / 12.12 | 0.334 / 0.337 | 0.281 / 0.284 | 177.8 / 177.9 | 0.951 / 0.938 | -7.70 | 118 |
| slow_cold | 2.0 GHz | 29.00 / 29.21 | 17.14 / 17.35 | 0.266 / 0.269 | 0.225 / 0.226 | 178.3 / 178.3 | 1.026 / 1.014 | -7.71 | 76 |
| slow_cold | 3.7 GHz | 28.86 / 29.06 | 17.16 / 17.38 | 0.299 / 0.303 | 0.253 / 0.256 | 177.8 / 177.9 | 1.256 / 1.249 | -7.86 | 121 |
| fast_cold | 2.0 GHz | 33.14 / 33.22 | 21.28 / 21.35 | 0.260 / 0.262 | 0.219 / 0.221 | 178.3 / 178.3 | 1.134 / 1.121 | -5.79 | 82 |
| fast_cold | 3.7 GHz | 35.73 / 35.84 | 24.11 / 24.22 | 0.288 / 0.293 | 0.244 / 0.248 | 177.8 / 177.9 | 1.350 / 1.346 | -7.55 | 128 |

The CPU column is the bench's own count of its fits, model records and transistor records on the
loaded machine of the CI run.

### 3.2 IIP2

IIP2 is judged through the Verilog-A model in CI and recorded on transistors outside it, because
a transistor two-tone point takes about 3.5 CPU minutes on trapezoidal steps (26 on gear steps),
so 800 draws would take about 47 CPU hours (design review DR23).

**Through the model.** Each run of the iip2 bench is one mismatch draw: one kit ngspice run of the
whole circuit of that draw (extracted core, schematic elsewhere) holds the LO in each phase and
measures the quad's gm and common-mode square law in both phases, the S2D output imbalance at frf,
and the common-mode-to-differential and differential transfers at 20 MHz at the mixer output. It
sweeps each quad pair's gates at nine pin levels over the pair's own LO swing, so the quad's
differential square law enters the model as its mean over the LO cycle (doc/failures.rst, section
23), and it sweeps the buffer free and with its output common mode held and reads that common
mode's impedance at 20 MHz, so the buffer's square law enters as its value at the IF, in phase and
in quadrature (section 22). The model, with those terms and the nominal terms fitted in the same
run, then runs a settled two-tone record at -40 and -30 dBm a tone on trapezoidal steps, with both
slopes checked. A draw counts when its IIP2 is +25 dBm or better and its slopes hold.

The table gives the model's draws of the run above (100 fixed-seed draws, seed 1, at each point).

| Corner | frf | Yield | Draws under +25 dBm | Slope-check misses | Lowest (dBm) | 5th of 100 (dBm) | Median (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 2.0 GHz | 1.00 | 0 | 0 | +27.7 | +30.0 | +37.8 |
| tt | 3.7 GHz | 1.00 | 0 | 0 | +29.1 | +32.7 | +40.3 |
| slow_hot | 2.0 GHz | 1.00 | 0 | 0 | +27.1 | +30.2 | +37.9 |
| slow_hot | 3.7 GHz | 1.00 | 0 | 0 | +31.1 | +34.5 | +43.3 |
| slow_cold | 2.0 GHz | 1.00 | 0 | 0 | +26.3 | +28.5 | +35.4 |
| slow_cold | 3.7 GHz | 1.00 | 0 | 0 | +27.2 | +29.0 | +36.1 |
| fast_cold | 2.0 GHz | 1.00 | 0 | 0 | +30.2 | +31.8 | +40.0 |
| fast_cold | 3.7 GHz | 1.00 | 0 | 0 | +27.8 | +30.6 | +39.3 |

Every draw at every point reads +25 dBm or better with its slopes in range. The lowest point is
slow_cold at 2.0 GHz, with 1.3 dB over the limit in its lowest draw and 3.5 dB in its fifth. The
earlier model of commit 2a81d92 read 0.93 to 0.94 at three points: its buffer term came from a DC
sweep and read the buffer's square law 0.4 to 6.4 dB over its value at 20 MHz, and its record's
gear steps left a floor that broke the slope of seven fast_cold draws at 3.7 GHz (doc/failures.rst,
sections 21 and 22). A draw took 3.9 CPU s as a mean in this run (2.6 to 6.2 s), with six draws at
a time on the 8 cores beside the other sign-offs.

![Model IIP2 draws at the lowest-yield point](doc/plots/iip2_histogram.png)

**On transistors, nominal.** `make iip2` ran the twotone bench (tones at -45 and -35 dBm, level a at
a reltol of 3e-6, level b at 1e-5, trapezoidal steps held at 20 an RF period) at the eight nominal
points on the circuit of commit 43df9fe, which is unchanged since (extracted core, schematic
elsewhere), with the bench of commit b388c10.

| Corner | frf | IIP2 (dBm) | IM2 / IM3 slope | IIP3 (dBm) | Mixer-output IIP2 (dBm) | IF common mode at -45 / -35 dBm (mV) |
|---|---|---|---|---|---|---|
| tt | 2.0 GHz | +43.25 | 2.02 / 3.07 | -12.12 | +43.24 | 0.49 / 4.82 |
| tt | 3.7 GHz | +64.72 | 1.86 / 3.07 | -11.27 | +56.77 | 0.28 / 2.81 |
| slow_hot | 2.0 GHz | +44.19 | 1.97 / 3.01 | -11.08 | +44.68 | 0.50 / 4.84 |
| slow_hot | 3.7 GHz | +44.94 | 2.03 / 3.01 | -9.10 | +44.66 | 0.16 / 1.58 |
| slow_cold | 2.0 GHz | +46.09 | 1.89 / 3.00 | -10.69 | +45.75 | 0.34 / 3.26 |
| slow_cold | 3.7 GHz | +46.47 | 2.11 / 3.01 | -10.56 | +47.09 | 0.25 / 2.32 |
| fast_cold | 2.0 GHz | +45.01 | 2.01 / 3.16 | -13.15 | +43.87 | 0.38 / 3.75 |
| fast_cold | 3.7 GHz | fails, IM2 2.40 dB/dB (levels +49.76 / +45.41) | | | +49.81 | 0.57 / 6.17 |

Seven points meet +28 dBm with 15.2 dB or more to spare. The earlier records of the same points on
gear steps with their own step control read within 1.2 dB of these. At fast_cold and
3.7 GHz the IF product still grows faster than square law between the two levels while the mixer
output's holds its slope (1.91), as at tt and fast_cold on the earlier circuit (doc/failures.rst,
section 15), so that point has no figure and stays listed.

**Model against transistors.** `make iip2-compare` ran ten fixed-seed draws (seed 1, samples 10001
to 10010) at slow_hot through the transistor twotone and the model. The tables below come from
`python3 scripts/iip2_compare.py build/iip2/compare`. The transistor draws ran on the circuit of
commit 43df9fe (unchanged since) with the twotone bench of commit b388c10, the model with the code
of commit 12e9861 (the target's two `signoff sim` commands).

Slow_hot, 2.0 GHz:

| Draw | Transistor IIP2 (dBm) | Model IIP2 (dBm) | Model minus transistor (dB) | Within 3 dB |
|---|---|---|---|---|
| 10001 | +65.2 | +46.3 | -18.9 | miss |
| 10002 | +50.4 | +56.5 | +6.1 | miss |
| 10003 | +42.9 | +43.1 | +0.2 | pass |
| 10004 | +55.8 | +60.8 | +5.0 | miss |
| 10005 | +31.6 | +33.5 | +1.9 | pass |
| 10006 | +29.5 | +31.5 | +2.0 | pass |
| 10007 | +37.9 | +33.8 | -4.1 | miss |
| 10008 | +33.7 | +30.6 | -3.2 | miss |
| 10009 | +29.0 | +28.9 | -0.1 | pass |
| 10010 | +34.6 | +31.9 | -2.7 | pass |

10 pairs with a figure on both sides, 5 outside 3 dB (10001, 10002, 10004, 10007, 10008)

Slow_hot, 3.7 GHz:

| Draw | Transistor IIP2 (dBm) | Model IIP2 (dBm) | Model minus transistor (dB) | Within 3 dB |
|---|---|---|---|---|
| 10001 | +37.6 | +48.1 | +10.5 | miss |
| 10002 | +36.9 | +69.1 | +32.2 | miss |
| 10003 | +42.4 | +45.7 | +3.3 | miss |
| 10004 | +38.2 | +56.8 | +18.6 | miss |
| 10005 | +45.6 | +36.3 | -9.3 | miss |
| 10006 | +42.8 | +35.4 | -7.4 | miss |
| 10007 | +36.3 | +41.1 | +4.9 | miss |
| 10008 | +48.3 | +34.6 | -13.7 | miss |
| 10009 | +43.1 | +33.0 | -10.0 | miss |
| 10010 | +45.3 | +36.5 | -8.8 | miss |

10 pairs with a figure on both sides, 10 outside 3 dB (10001, 10002, 10003, 10004, 10005, 10006, 10007, 10008, 10009, 10010)

The pass limit is 3 dB on every pair with a figure, and it is met on 5 of 10 pairs at 2.0 GHz and on
none of 10 at 3.7 GHz. The misses stay listed (signoff/pending). Every transistor draw now has a
figure: on gear steps six draws at 3.7 GHz and one at 2.0 GHz had failed their slope check.

At 2.0 GHz the five draws that read +34.6 dBm or lower on transistors, the ones nearest the limit,
read within 3.2 dB in the model, three of them within 2.0 dB; the model reads two of those high
(10005 by 1.9 and 10006 by 2.0 dB), so its lowest draws could sit up to 2 dB high, and the fifth of
100 at the lowest-yield point (+28.5 dBm) still clears +25 dBm by more than that. The model reads 10007 and 10008 3.2 to
4.1 dB low, where its common-mode path leads (the model's contributors, printed by
`python3 -m model.iip2 --contributors`), and 10001 18.9 dB low. 10002 and 10004 read 5.0 and 6.1 dB
high; in 10002 the model's quad, common-mode and buffer products each read +40.7 to +45.4 dBm alone
and cancel to +56.5 dBm together, so that pair turns on the phase of three terms.

At 3.7 GHz the transistors read every draw between +36.3 and +48.3 dBm, around their nominal
+44.94 dBm, while the model spreads from +33.0 to +69.1 dBm, so the two do not track. In the draws
that the model's common-mode path leads (10005, 10006, 10008 to 10010) the model reads 7.4 to
13.7 dB low. On transistors the 20 MHz common mode at the mixer output of draws 10008 and 10009
falls 11.3 dB from 2.0 to 3.7 GHz while the gain falls 3.3 dB. A record of draw 10008 with the
quad's centre-tap current saved shows its 20 MHz part falling 10.3 dB, where the differential gate
amplitude falls 4.4 dB, so the quad's common-mode product follows the square of the gate voltage, as
the model's does, and the model's gate gain falls by the same 4.4 dB. Why the model then reads
these draws low at 3.7 GHz was not run apart. Where the model
reads high (10001, 10002, 10004 by 10.5 to 32.2 dB) the transistors lie 7 dB under their nominal
point, which no model term reaches; the S2D's own 20 MHz product through the LO imbalance is not in
the model (its GHz-transient fit was not stable and was left out). The model is therefore shown to
track the transistors near the limit at 2.0 GHz, and at 3.7 GHz to read low where the common-mode
path leads, which keeps the yield figure on the safe side there; it is not shown to track at
3.7 GHz.

### 3.3 Noise by block

The noise bench holds the LO in each phase and runs .noise twice: at frf with the quad gates as
output (the RF part, every source referred to the input) and at 20 MHz at IFP/IFN (the IF part).
ngspice's per-device summary splits both by block. With the LO held, a 20 MHz voltage at the quad
gates reaches the IF, which the switching quad would move to the LO's odd harmonics, so the IF part
counts only the quad and what follows it (design review DR29). The estimate at tt is 11.25 dB at
3.7 GHz (13.96 dB with every source counted at the IF) and 10.50 dB at 2.0 GHz, from
`signoff sim signoff/docmixfe.toml noise --corner tt --at frf=2.0e9,3.7e9` on commit 0e84cd0 (the
datasheet's noise run, extracted core, schematic elsewhere). The table gives each block's share.

| Block | Share at 3.7 GHz (%) | Share at 2.0 GHz (%) |
|---|---|---|
| source (50 ohm) | 7.49 | 8.91 |
| LNA | 19.04 | 23.37 |
| S2D with its peaking inductors | 14.62 | 15.66 |
| quad and load | 52.92 | 45.93 |
| CMFB sense and amplifier | 3.88 | 4.07 |
| compensation | 0.27 | 0.28 |
| buffer | 1.56 | 1.56 |
| IF load | 0.22 | 0.22 |

### 3.4 S2D reference start-up

The startup bench ramps the supply over 1 us with GAIN high, then over 20 ns with GAIN low and IREF
0.3 us late, with the S2D supplied through its own 0 V source. startup_s2d reads the later of vbg
settling within 5 mV and the S2D supply current within 2 % of their final values, and the whole run
unless both end within 20 mV and 5 % of their operating-point values (an operating point with under
1 mA in the S2D counts as dead). It read 0.061 to 0.165 us in the run above. With the kick device
disabled in a copy (`make s2d-kick`, commit 28ecb44) the row still read 0.077 to 0.339 us: the
reference starts on both ramps without it, so the planted case is a listed miss
(doc/failures.rst, section 18).

### 3.5 Corner crossings

`make crossings` runs each block's shortest bench once, outside CI, at the four crossings of the
corner ranges (configuration `crossings/crossings.toml`, joined extracted core, schematic
elsewhere). The table gives its figures (2.0 / 3.7 GHz where the bench has a frequency) from the two
`signoff sim` commands of that target with `-j 2`, run on the circuit and benches of commit 0e84cd0.

| Figure                      | ff 1.08 V 85 C bcs | ss 1.08 V -40 C bcs | ff 1.32 V -40 C wcs | ss 1.32 V 85 C wcs |
|-----------------------------|--------------------|---------------------|---------------------|--------------------|
| cg_hi (dB)                  | 27.63 / 26.69      | 24.49 / 27.20       | 34.18 / 33.75       | 29.86 / 26.55      |
| cg_lo (dB)                  | 16.00 / 15.27      | 12.63 / 15.53       | 22.35 / 22.16       | 18.15 / 14.98      |
| gain_step (dB)              | 11.63 / 11.41      | 11.86 / 11.67       | 11.83 / 11.59       | 11.71 / 11.57      |
| s11, worst (dB)             | -15.88             | -20.96              | -23.35              | -14.50             |
| startup lna / buffer / cm (us) | 0 / 0.171 / 0   | 0 / 0.081 / 0       | 0 / 0.126 / 0       | 0 / 0.266 / 0      |
| startup_s2d (us)            | 0.108              | 0.102               | 0.100               | 0.158              |
| cmfb_pm (deg)               | 69.1               | 61.2                | 74.1                | 74.7               |
| S2D pair / cascode Vds, least (V) | 0.257 / 0.229 | 0.179 / 0.405     | 0.429 / 0.413       | 0.446 / 0.394      |
| power at 3.7 GHz (mW)       | 10.16              | 10.75               | 13.15               | 9.98               |

Every row holds at the crossings. The buffer's 10 kohm output shunt (doc/failures.rst, section 16)
raised the high-range gain there by 1.6 to 2.4 dB. With the corners of the sign-off run above, the
high-range gain spans 24.49 to 34.18 dB at 2.0 GHz (9.7 dB) and 23.69 to 35.84 dB at 3.7 GHz
(12.2 dB), above the 8 dB aim, and ss, 1.08 V, 85 C with bcs passives reads 22.95 dB at 3.7 GHz
there. These crossing runs took gear steps with their own step control, which read the gain about
0.03 dB under the trapezoidal steps of the sign-off (doc/failures.rst, section 24).

### 3.6 Common-mode loop

cmfb_loop holds each LO phase at its own side's level, so the two phases differ as the balun does, and
prints the loop gain and the common-mode suppression at 20 MHz for each state. The table gives the
figures of the sign-off run above.

| Corner | PM off / P / N (deg) | Loop gain at 20 MHz off / P / N (dB) | Suppression at 20 MHz off / P / N (dB) |
|---|---|---|---|
| tt | 71.9/94.3/98.4 | 5.2/7.7/7.6 | 5.6/9.2/9.1 |
| slow_hot | 79.3/87.1/91.9 | 2.2/5.2/5.1 | 3.6/7.7/7.6 |
| slow_cold | 72.6/102.1/106.3 | 5.1/7.2/7.2 | 5.6/8.8/8.8 |
| fast_cold | 63.2/110.1/108.8 | 8.2/10.1/10.1 | 8.2/11.0/10.9 |

## 4 LO drive

The LO is -3 dBm available from 50 ohm at frf - 20 MHz, through the bench model of the worst-case
balun (`bench/lib/lo_balun.sp`: coupled inductors with Q 10 at the LO frequency of each deck, 1.5 dB
and 2 degrees of imbalance at its loaded secondary). The peaking inductors hold Q 9.77 to 10.24 from
2.0 to 3.7 GHz (`make ind-q`).

The balun figures below come from `signoff sim signoff/docmixfe.toml balun` at the four corners
(the datasheet's run on commit 0e84cd0, which gave the figures of the earlier run to the last
digit), with the extracted core as the load. The LO level stays at the -3 dBm frozen in the first step. At slow_hot
and 3.7 GHz the LOP peak is 0.352 V, 2 mV over the 0.35 V budget of the plan, since the quad grew.

| Corner    | frf     | Amplitude imbalance | Phase imbalance | LO peak LOP / LON | Quad current |
|-----------|---------|---------------------|-----------------|-------------------|--------------|
| tt        | 2.0 GHz | 1.50 dB             | -1.62 deg       | 0.284 / 0.233 V   | 0.86 mA      |
| tt        | 3.7 GHz | 1.48 dB             | -1.98 deg       | 0.335 / 0.268 V   | 1.10 mA      |
| slow_hot  | 2.0 GHz | 1.51 dB             | -1.61 deg       | 0.294 / 0.242 V   | 0.68 mA      |
| slow_hot  | 3.7 GHz | 1.50 dB             | -1.97 deg       | 0.352 / 0.285 V   | 0.92 mA      |
| slow_cold | 2.0 GHz | 1.49 dB             | -1.63 deg       | 0.278 / 0.226 V   | 0.98 mA      |
| slow_cold | 3.7 GHz | 1.48 dB             | -2.00 deg       | 0.323 / 0.256 V   | 1.23 mA      |
| fast_cold | 2.0 GHz | 1.49 dB             | -1.63 deg       | 0.272 / 0.221 V   | 1.09 mA      |
| fast_cold | 3.7 GHz | 1.47 dB             | -2.00 deg       | 0.314 / 0.248 V   | 1.33 mA      |

## 5 Drawn mixer core

`layout/mixer_core.py` draws the quad and the PMOS load with gdstk from the kit's PCell rules. The
quad is a common-centroid array of two mirrored rows of 16 fingers with dummies at the row ends, the
loads are interdigitated in two rows with dummies tied to VDD, LOP and LON run mirror-symmetric on
Metal3 with one crossing between the quad rows, IFP and IFN leave on equal Metal3 verticals, and a
ptap ring on VSS and an ntap ring on VDD enclose the devices. The cell is 15.94 x 28.78 um.
`signoff/mixer_core.toml` (kind analog) includes the locked limits of the core and runs lo_leak with
the extracted core inside the whole circuit.

Magic extracts the core one finger a device, 64 PSP instances against the schematic's eight.
`make layout` therefore also writes `build/layout/mixer_joined.spice`, in which
`layout/merge_fingers.py` joins the parallel fingers of Magic's netlist into one instance a device
with m set to the finger count and every wiring capacitor kept. The docmixfe and crossing
configurations simulate that netlist; the mixer_core configuration simulates Magic's. At tt and
3.7 GHz the conversion bench read 28.89 dB on the joined netlist against 28.90 dB on Magic's, and a
60 ns twotone trial ran in 51 s against 70 s (doc/failures.rst, section 13).

![Drawn mixer core](doc/plots/mixer_core_layout.png)

The drawn core (`signoff/mixer_core.toml`, kind analog) passed DRC with zero errors, LVS with a match
and its capacitance extraction (75.7 fF of wiring capacitance in all, 458.75 um2 of cell area), and
its one row, core_lo_rf_iso, read 99.7 to 103.5 dB at 2.0 GHz and
92.6 to 94.5 dB at 3.7 GHz over the four corners (Magic's netlist, every other block a schematic); the layout fault (a quad drain on the wrong IF rail)
failed lvs, so the faults check caught it.


## 6 Running it

The project needs ngspice 45 with OSDI, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT`
(`ihp-sg13g2`), KLayout, Magic and netgen, Python 3 with the packages in `requirements.txt` (gdstk
draws the core), and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list in
`signoff/pending`. make compiles the model to `build/model/docmixfe.osdi` before every sign-off,
because signoff loads it in every run but never builds it.

Two commands do everything on a fresh machine:

| Command     | What it does                                                                        |
|-------------|-------------------------------------------------------------------------------------|
| `make run`  | conversion bench at tt at both band edges; prints the gain and writes `doc/plots/conv_spectrum.png` |
| `make test` | the pytest cases, the core's GDS and its joined extraction, the model, then `signoff run` of every configuration in `signoff/` |

These targets make the records that are too long for CI:

| Command                  | What it does                                                             |
|--------------------------|--------------------------------------------------------------------------|
| `make iip2`              | transistor twotone at every corner and both band edges, no mismatch      |
| `make iip2-compare`      | ten fixed-seed draws at slow_hot at both band edges, transistor twotone and model, and the table of pairs |
| `make iip2-draws`        | transistor twotone, 20 fixed-seed draws at slow_hot at both band edges   |
| `make iip2-contributors` | ideal balun, one-tone floor, injected common mode, buffer alone          |
| `make model-bench`       | the model bench at every corner and both band edges                      |
| `make datasheet`         | the datasheet's benches, then its tables (`doc/datasheet_tables.rst`) and plots; the tables also read the sign-off folder of `make test` and the records of `make iip2` |
| `make crossings`         | s11, startup, cmfb_loop and conv at the four corner crossings            |
| `make s2d-kick`          | startup with the S2D reference's kick device disabled, in a copy         |
| `make balun`, `make ind-q` | LO balun figures, Q of the peaking inductor model                      |
| `make layout-plot`       | the layout picture in `doc/plots/`                                       |

`make sim BENCH=s11 CORNER=slow_cold` runs one bench at one corner while designing, and `make gmid`
regenerates the device tables. CI runs `.ci/run`, which checks the tools, installs the Python
packages and calls `make test`; it fails unless every sign-off ends in PASS or OPEN. docmixfe has no
logic beyond the two static inverters that decode GAIN, so no logic testbench or digital flow
applies.

## 7 Benches

Every bench is a plain ngspice deck in `bench/`, fed through a real source impedance and loaded by the
next stage, or a command bench in `model/` (model, iip2) that writes its own decks around the
sign-off's netlists. Transient figures come from coherent FFTs and least-squares tone fits in
`meas/` (Python). conv records 200 ns and reads its gain from 100 ns on, after two 50 ns windows
agree within 0.05 dB (they agree within 0.02 dB there), and lo_leak records 100 ns, where its last
two windows agree within 0.09 dB. Both, the model bench's conversion runs and the transistor
twotone take trapezoidal steps held at 20 an RF period, which read the gain 0.06 dB under a run at
half the step, where gear with its own step control read 0.09 dB under it at 2.4 times the CPU time
(doc/failures.rst, section 24). Mismatch runs of conv skip the low range, because the gain step is
not a mismatch row. The table gives the time of each bench run of the docmixfe sign-off of the
clean-clone CI run of commit 12e9861 (section 3 gives its figures), and the CPU time of each
sign-off run, with every simulator it started, from `/usr/bin/time` (`make times`, which is
`scripts/bench_times.py`).

| Bench | Runs | Median (s) | Longest (s) | Total (min) |
|-------|------|------------|-------------|-------------|
| cmfb_loop | 4 | 72 | 76 | 4.7 |
| conv | 48 | 73 | 285 | 77.4 |
| iip2 | 808 | 4 | 7 | 59.5 |
| lo_leak | 48 | 22 | 31 | 16.1 |
| model | 8 | 131 | 140 | 14.9 |
| noise | 1 | 56 | 56 | 0.9 |
| s11 | 4 | 2 | 2 | 0.1 |
| startup | 4 | 9 | 9 | 0.6 |

| Sign-off run | CPU (min) | Wall (min) |
|--------------|-----------|------------|
| crossing_ss_bcs | 27.2 | 8.4 |
| docmixfe | 133.9 | 22.9 |
| mixer_core | 4.8 | 2.6 |
| all | 165.9 | |

The bench times are wall times of one run with its post script, with the three sign-offs running
side by side on the 8 cores. The CPU column counts every process of each sign-off run, its lock,
layout and fault checks included. The three sign-offs took 165.9 CPU minutes, within the 200 CPU-min
of design review DR23, so on a 2-core machine their CPU time alone comes to about 83 minutes of
CI's 120. The whole .ci/run took 23.4 minutes (1402 s, exit 0) and 167.8 CPU minutes with its
pytest cases, layout and model build. A second clean-clone run, of commit cdfa386 (since 12e9861
only documents, the pending list, the transistor twotone bench, which no CI row runs, and a report
script changed), gave the same values.csv in all three sign-offs to the last digit, SIGNOFF PASS in
each, and took 21.9 minutes (1314 s, exit 0) and 161.7 CPU minutes for its sign-offs (23.0, 133.9
and 4.8). A third, of commit def98c8 (a report script that now fails on an unparsed CPU record
line, and a signature change in model/draw.py), again gave the same values.csv files and SIGNOFF
PASS in each, in 19.7 minutes (1180 s, exit 0) and 145.4 CPU minutes for its sign-offs (21.5, 119.8
and 4.1) on a quieter machine. Earlier runs counted only wall times: 326.5 minutes for the docmixfe bench runs of commit
2a81d92, which took 42.2 minutes in all.

## 8 Open items

`signoff/pending` lists every row that is not met and every part that is not built yet. The design
review of the plan, of the first circuit and of the drawn core, with the cover of each fault, is in
`doc/design_review.rst`, the IIP2 budget in `doc/iip2_budget.rst`, the design failures met so far
in `doc/failures.rst`, and the datasheet in `doc/datasheet.rst`.
