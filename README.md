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
`signoff/`) in a clean clone of commit 3c3af05 with `.ci/run` (signoff 1.6c), on an 8-core machine
with AMD EPYC cores. The mixer core is the extracted layout (Magic, capacitance only, parallel
fingers joined as in section 5) inside the whole circuit in every conv, lo_leak and twotone run;
every other block is a schematic on transistors with estimated wire loads. No model exists yet.
The first table gives the worst case of each row.

| Row            | Specification        | Worst                 | Where                              | View                    | Status          |
|----------------|----------------------|-----------------------|------------------------------------|-------------------------|-----------------|
| cg_hi_typ      | at least 24 dB       | 28.76 dB              | tt, 3.7 GHz (29.65 at 2.0)         | extracted core in chain | met             |
| cg_hi          | at least 21 dB       | 22.30 dB              | slow_hot, 3.7 GHz                  | extracted core in chain | met             |
| cg_hi_mc       | at least 21 dB       | 21.38 dB              | slow_hot, 3.7 GHz, 20 seeds        | extracted core in chain | met             |
| gain_step      | 10 to 14 dB          | 11.55 to 11.88 dB     | tt, 3.7 GHz (lowest)               | extracted core in chain | met             |
| s11            | at most -9 dB        | -13.01 dB             | slow_hot                           | extracted core in chain | met             |
| lo_rf_iso      | at least 50 dB       | 92.8 dB               | tt, 3.7 GHz                        | extracted core in chain | met             |
| lo_rf_iso_mc   | at least 50 dB       | 92.1 dB               | slow_hot, 3.7 GHz, 20 seeds        | extracted core in chain | met             |
| core_lo_rf_iso | at least 50 dB       | 92.6 dB               | tt, 3.7 GHz (mixer_core)           | extracted core in chain | met             |
| power          | at most 24 mW        | 10.74 mW              | tt, 3.7 GHz                        | extracted core in chain | met             |
| cmfb_pm        | at least 45 deg      | 62.6 deg              | fast_cold, LO off                  | extracted core in chain | met             |
| startup_lna    | at most 2 us         | 0 us                  | settled by the end of the ramp     | extracted core in chain | met             |
| startup_buffer | at most 2 us         | 0.26 us               | slow_hot                           | extracted core in chain | met             |
| startup_cm     | at most 2 us         | 0 us                  | settled by the end of the ramp     | extracted core in chain | met             |
| cg_hi (project row, ss 1.08 V -40 C bcs) | at least 21 dB | 22.08 dB  | 2.0 GHz (24.79 at 3.7)             | extracted core in chain | met             |
| iip2_nominal (project row) | at least +28 dBm | +43.88 dBm at six of eight points | tt, 2.0 GHz; tt and fast_cold at 3.7 GHz fail the IM2 slope check (section 3.2) | extracted core in chain | pending |
| iip2_yield     | 95 % of draws        | not measured          | needs the model                    |                         | pending         |
| model_cg_hi, model_cg_lo | at most 1 dB | not measured         | needs the model                    |                         | pending         |
| nf_dsb (stretch) | at most 5 dB       | 13.96 dB (estimate)   | tt, held-phase .noise              | extracted core in chain | missed, stretch |
| iip3_lo (stretch) | at least -10 dBm  | not measured          | needs the model                    |                         | pending         |

The same run gives these figures per corner (2.0 / 3.7 GHz where the row has a frequency).

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| cg_hi (dB) | 29.65 / 28.76 | 25.58 / 22.30 | 27.28 / 27.09 | 31.07 / 33.69 |
| cg_lo (dB) | 17.88 / 17.21 | 13.88 / 10.72 | 15.42 / 15.41 | 19.20 / 22.07 |
| gain_step (dB) | 11.76 / 11.55 | 11.70 / 11.58 | 11.86 / 11.68 | 11.88 / 11.62 |
| s11, worst (dB) | -20.25 | -13.01 | -24.30 | -17.32 |
| lo_rf_iso (dB) | 101.0 / 92.8 | 99.8 / 93.0 | 103.0 / 94.7 | 103.7 / 93.4 |
| cmfb_pm (deg) | 71.3 | 78.8 | 72.3 | 62.6 |
| startup_buffer (us) | 0.157 | 0.259 | 0.132 | 0.080 |
| power at 3.7 GHz (mW) | 10.74 | 7.29 | 8.57 | 16.79 |
| iip2_nominal (dBm) | +43.88 / fails | +44.33 / +45.73 | +46.35 / +47.20 | +44.96 / fails |

The IF output spectrum of the conversion bench at tt (`make run`, before the present design changes,
schematic core) shows the 20 MHz product 16 to 20 dB above the -40 dBm input's half EMF and the LO
products well below it.

![IF output spectrum at tt](doc/plots/conv_spectrum.png)

The planted faults are caught: the swapped error-amplifier inputs read the whole run on startup_cm at
every corner, and the quad drain moved to the wrong IF rail fails lvs of the drawn core. The noise
figure is an estimate from .noise with the LO held in each phase, because ngspice has no periodic
noise analysis.

### 3.1 Corner crossings

`make crossings` runs each block's shortest bench once, outside CI, at the four crossings of the
corner ranges (configuration `crossings/crossings.toml`, joined extracted core, schematic elsewhere).
The table gives its figures (2.0 / 3.7 GHz where the bench has a frequency) from the two `signoff sim`
commands of that target, run on commit e1bc9f7 with `-j 2`. cg_hi at ss, 1.08 V, -40 C with bcs
passives is also a project row in CI (`signoff/crossing_ss_bcs.toml`, 21 dB at both band edges).

| Figure                      | ff 1.08 V 85 C bcs | ss 1.08 V -40 C bcs | ff 1.32 V -40 C wcs | ss 1.32 V 85 C wcs |
|-----------------------------|--------------------|---------------------|---------------------|--------------------|
| cg_hi (dB)                  | 25.99 / 25.04      | 22.08 / 24.79       | 32.53 / 32.09       | 28.56 / 25.25      |
| cg_lo (dB)                  | 14.36 / 13.63      | 10.23 / 13.12       | 20.69 / 20.49       | 16.85 / 13.68      |
| gain_step (dB)              | 11.63 / 11.42      | 11.86 / 11.67       | 11.84 / 11.59       | 11.71 / 11.57      |
| s11, worst (dB)             | -15.88             | -20.96              | -23.35              | -14.50             |
| startup lna / buffer / cm (us) | 0 / 0.173 / 0   | 0 / 0.081 / 0       | 0 / 0.126 / 0       | 0 / 0.271 / 0      |
| cmfb_pm (deg)               | 68.6               | 61.1                | 73.4                | 76.7               |
| S2D pair / cascode Vds, least (V) | 0.257 / 0.229 | 0.179 / 0.405     | 0.429 / 0.413       | 0.446 / 0.394      |
| power at 3.7 GHz (mW)       | 10.15              | 10.75               | 13.15               | 9.98               |

Every row holds at the crossings. The tail feed of the S2D took 0.1 to 0.4 dB of high-range gain
there and 13 to 27 mV of pair Vds, which leaves the pair at ss, 1.08 V, -40 C with bcs passives at
0.179 V, close to its saturation voltage (about 0.175 V in an operating-point run of the same bias
outside the project). Over the four corners and the four crossings the high-range gain spans
22.08 to 32.53 dB at 2.0 GHz (10.5 dB) and 22.30 to 33.69 dB at 3.7 GHz (11.4 dB), so the spread is
still above the 8 dB aim. The self-biased buffer alone spans 4.0 to 12.7 dB over them, and the
constant-gm S2D with its overdrive trim takes back only part of it.

### 3.2 IIP2 on transistors

The twotone bench drives the whole circuit in the high range with tones at f_LO + 15 and f_LO + 35
MHz through 50 ohm, at -45 and -35 dBm a tone. An 80 ns run with the LO alone first measures the
LO-on averages of the two mixer outputs, and both records start from an operating point with the
mixer outputs held there, so the AC-coupled buffer starts as after a long LO run. Each level records
600 ns, level a (-45 dBm) at a reltol of 3e-6 and level b (-35 dBm) at 1e-5, both at a vntol of
1e-8; level b runs in a second ngspice beside the first, from a copy of the deck with the same seed.
Each record is averaged over one LO period, and every 5 MHz line up to 200 MHz is fitted over the last
400 ns with a linear drift term. IIP2 and IIP3 are extrapolated from both levels, and a run whose IM2
slope is more than 0.3 dB/dB off 2 dB/dB, or whose IM3 slope is more than 0.3 dB/dB off 3 dB/dB,
fails. With one tone only, at slow_hot and 2.0 GHz, the 20 MHz line stood 105 dB under the IF tone at
both levels (a `signoff sim` of twotone with `tones=1` on the bench of commit e562c83), a numerical
floor worth +60 and +70 dBm.

**Run time.** On the machine of the CI run above (8 AMD EPYC cores) a twotone run took 12.7 to
13.2 minutes with the eight runs' 16 processes side by side, well inside the 30 minutes that a
sign-off run may take, and all eight runs finished. On the earlier machine (8 Xeon cores at
2.0 GHz) the 3.7 GHz runs needed about 31 minutes alone with Magic's netlist of the core, and every
run of the CI run of commit fba094a was stopped at 30 minutes (doc/failures.rst, section 12). The
joined netlist of the core takes about a quarter off each run (section 5).

**Quad-gate balance.** The S2D tails sit near their knee at 1.08 V, and their conductance took part of
the B side's signal current, so gp swung 1.0 to 2.4 dB under gn. Times the balun's 1.5 dB, that
imbalance set the nominal IIP2 (+29.7 dBm at slow_cold and 3.7 GHz). Each S2D unit now feeds its tail
from the driven gate through a scaled pair device (doc/failures.rst, section 14). The s2d_balance
bench (AC, LO off, `signoff sim signoff/docmixfe.toml s2d_balance --samples 0`, commit b53826e) reads
-0.77 to +0.39 dB over the four corners at both band edges, against -2.39 to -0.99 dB before
(doc/iip2_budget.rst, section 7).

**Nominal points.** The table gives the eight nominal points from
`signoff sim signoff/docmixfe.toml twotone --samples 0 --at frf=2.0e9,3.7e9 -j 3` (the command of
`make iip2`) on commit b53826e. The core is the joined extracted netlist, the rest schematic, with no
mismatch. The IIP2 is at IFP/IFN, and the slopes are those of the IF product.

| Corner | frf | IIP2 (dBm) | IM2 / IM3 slope | IIP3 (dBm) | Mixer-output IIP2 (dBm) | Gain (dB) | Quad gates (dB, deg) |
|---|---|---|---|---|---|---|---|
| tt | 2.0 GHz | +43.88 | 2.03 / 3.03 | -11.34 | +43.74 | 29.98 | +0.30, -3.8 |
| tt | 3.7 GHz | fails, IM2 3.54 dB/dB (levels +74.19 / +58.67) | | | +56.92 | 29.17 | -0.12, -6.2 |
| slow_hot | 2.0 GHz | +44.33 | 1.88 / 3.05 | -10.71 | +44.64 | 26.01 | -0.04, -6.5 |
| slow_hot | 3.7 GHz | +45.73 | 2.21 / 3.04 | -8.90 | +45.45 | 22.82 | -0.75, -10.1 |
| slow_cold | 2.0 GHz | +46.35 | 1.85 / 2.98 | -10.30 | +45.98 | 27.58 | +0.07, -4.3 |
| slow_cold | 3.7 GHz | +47.20 | 1.97 / 3.02 | -10.05 | +48.20 | 27.47 | -0.33, -7.2 |
| fast_cold | 2.0 GHz | +44.96 | 1.98 / 3.01 | -11.57 | +44.15 | 31.30 | +0.40, -2.2 |
| fast_cold | 3.7 GHz | fails, IM2 2.56 dB/dB (levels +53.55 / +47.80) | | | +51.67 | 33.95 | +0.16, -3.8 |

Six points meet +28 dBm with 15.9 dB or more to spare. At tt and fast_cold at 3.7 GHz the IF product
grows faster than square law between the two levels, so the runs fail their slope check and the row
has no figure there. Both levels read +47.8 dBm or more at those points, and the mixer output's
product holds its slope within 0.26 dB/dB: the second-order product has fallen under what the
two levels can separate from the higher orders. The row stays on the pending list with these figures.
Before the S2D change the same bench read +29.71 to +41.89 dBm at all eight points with every slope
within its limit (`signoff sim` of the same command on commit 534264c).

**Draws.** `make iip2-draws` runs 20 fixed-seed mismatch draws (seed 1, samples 10001 to 10020) at
both band edges at slow_hot. With the gate imbalance gone the product is set by mismatch, the nominal
figures of the four corners lie within 3.3 dB of each other where they can be read, and slow_hot is the
corner of the specification's mismatch runs. The tables come from that command on commit e1bc9f7,
put together by `python3 scripts/iip2_draws_table.py build/iip2/draws/spec/twotone` (joined extracted
core, schematic elsewhere). A draw that fails a slope check has no twotone figure; the table gives
its IIP2 at each tone level.

Slow_hot, 2.0 GHz:

| Draw | twotone verdict, IIP2 at IFP/IFN (dBm) | IM2 / IM3 slope | IIP2 at -45 / -35 dBm (dBm) | mixer-output IIP2 (dBm), IM2 slope |
|---|---|---|---|---|
| nominal | +44.3 | 1.88 / 3.05 | +43.8 / +44.9 | +44.6, 1.88 |
| 10001 | fails, IM2 slope 0.53 |  | +55.5 / +70.1 | +59.6, 1.40 |
| 10002 | +49.2 | 1.90 / 3.04 | +48.7 / +49.6 | +51.8, 2.07 |
| 10003 | +42.9 | 1.91 / 3.04 | +42.4 / +43.3 | +45.9, 1.82 |
| 10004 | +54.8 | 1.89 / 3.05 | +54.2 / +55.3 | +50.7, 1.95 |
| 10005 | +32.0 | 2.06 / 3.05 | +32.4 / +31.7 | +35.5, 2.12 |
| 10006 | +30.6 | 2.14 / 3.05 | +31.3 / +29.8 | +28.9, 2.12 |
| 10007 | +38.9 | 2.25 / 3.05 | +40.1 / +37.6 | +42.0, 2.35 |
| 10008 | +35.5 | 2.27 / 3.04 | +36.9 / +34.2 | +36.9, 2.33 |
| 10009 | +30.0 | 2.13 / 3.04 | +30.7 / +29.2 | +31.9, 2.19 |
| 10010 | +35.1 | 2.04 / 3.04 | +35.3 / +34.9 | +43.9, 2.16 |
| 10011 | +30.2 | 1.99 / 3.05 | +30.3 / +30.2 | +37.9, 2.04 |
| 10012 | +43.3 | 2.06 / 3.05 | +43.6 / +43.0 | +53.2, 1.80 |
| 10013 | +31.0 | 2.10 / 3.04 | +31.6 / +30.5 | +35.6, 2.19 |
| 10014 | +31.7 | 2.08 / 3.05 | +32.1 / +31.3 | +37.0, 2.16 |
| 10015 | fails, IM2 slope 1.60 |  | +41.5 / +45.5 | +49.4, 1.97 |
| 10016 | +45.0 | 2.07 / 3.05 | +45.4 / +44.6 | +39.4, 2.03 |
| 10017 | +33.4 | 2.20 / 3.05 | +34.4 / +32.3 | +31.7, 2.17 |
| 10018 | +46.1 | 2.09 / 3.04 | +46.6 / +45.7 | +44.5, 2.05 |
| 10019 | +34.0 | 2.12 / 3.04 | +34.7 / +33.4 | +36.8, 2.18 |
| 10020 | fails, IM2 slope 2.59 |  | +45.2 / +39.2 | +51.1, 2.53 |

20 draws: 17 with a figure, 3 failing the slope checks; 0 under +25 dBm; median of those with a figure +35.1 dBm (aim: at most one under +25 dBm, median +30 dBm or better)

Slow_hot, 3.7 GHz:

| Draw | twotone verdict, IIP2 at IFP/IFN (dBm) | IM2 / IM3 slope | IIP2 at -45 / -35 dBm (dBm) | mixer-output IIP2 (dBm), IM2 slope |
|---|---|---|---|---|
| nominal | +45.7 | 2.21 / 3.04 | +46.8 / +44.6 | +45.5, 2.17 |
| 10001 | +38.8 | 2.25 / 3.07 | +40.1 / +37.5 | +39.3, 2.25 |
| 10002 | +37.4 | 2.08 / 3.06 | +37.9 / +37.0 | +40.6, 2.10 |
| 10003 | fails, IM2 slope 2.47 |  | +47.1 / +42.4 | +43.0, 2.37 |
| 10004 | +38.4 | 2.04 / 3.05 | +38.6 / +38.1 | +37.7, 2.02 |
| 10005 | +47.2 | 2.13 / 3.05 | +47.9 / +46.5 | +56.6, 1.36 |
| 10006 | fails, IM2 slope 2.61 |  | +50.4 / +44.3 | +41.5, 2.32 |
| 10007 | +36.6 | 2.03 / 3.05 | +36.8 / +36.4 | +38.4, 2.04 |
| 10008 | fails, IM2 slope 1.62 |  | +43.2 / +47.0 | +43.0, 1.65 |
| 10009 | fails, IM2 slope 2.35 |  | +47.5 / +43.9 | +59.2, 2.91 |
| 10010 | fails, IM2 slope 2.38 |  | +48.7 / +44.9 | +39.3, 2.21 |
| 10011 | +39.8 | 1.96 / 3.05 | +39.6 / +40.0 | +52.5, 1.99 |
| 10012 | +41.5 | 2.00 / 3.06 | +41.6 / +41.5 | +38.1, 1.97 |
| 10013 | fails, IM2 slope 2.46 |  | +50.8 / +46.2 | +46.9, 1.61 |
| 10014 | +51.5 | 2.23 / 3.05 | +52.7 / +50.3 | +42.1, 1.87 |
| 10015 | +33.4 | 1.93 / 3.05 | +33.0 / +33.7 | +36.1, 1.89 |
| 10016 | +45.6 | 2.05 / 3.06 | +45.9 / +45.3 | +54.2, 2.08 |
| 10017 | fails, IM2 slope 2.51 |  | +59.0 / +53.8 | +49.4, 2.52 |
| 10018 | +41.0 | 1.97 / 3.06 | +40.9 / +41.2 | +42.0, 1.95 |
| 10019 | +34.2 | 2.08 / 3.04 | +34.6 / +33.8 | +36.3, 2.10 |
| 10020 | +41.5 | 2.27 / 3.04 | +42.9 / +40.2 | +49.7, 2.66 |

20 draws: 13 with a figure, 7 failing the slope checks; 0 under +25 dBm; median of those with a figure +39.8 dBm (aim: at most one under +25 dBm, median +30 dBm or better)

No draw with a figure is under +25 dBm at either band edge, and the medians of those draws are
+35.1 dBm at 2.0 GHz and +39.8 dBm at 3.7 GHz, so the aim (at most one draw under +25 dBm, a median
of +30 dBm or better) is met on them. Three draws at 2.0 GHz and seven at 3.7 GHz fail a slope check
and stay in the tables as misses. Each of them reads +39.2 dBm or more at both tone levels, and taking
them at their lower level gives medians of +37.2 and +42.0 dBm over all 20. Most of them grow faster
than square law, as the nominal points at tt and fast_cold do at 3.7 GHz: the second-order product is
near the higher-order products at -35 dBm. The other three grow more slowly, with the -45 dBm product near the numerical floor. The draws before the S2D change (slow_cold, bench of
commit e562c83) read +26.10 to +51.15 dBm at 2.0 GHz with a median of +34.18 dBm, and at 3.7 GHz one
of seven draws read +24.99 dBm with a median of six of +29.84 dBm.

The contributors were measured apart, and `doc/iip2_budget.rst` holds the budget by contributor with
the run of each figure.

### 3.3 Common-mode loop

cmfb_loop holds each LO phase at its own side's level, so the two phases differ as the balun does, and
prints the loop gain and the common-mode suppression at 20 MHz for each state. The table gives the
figures of the run above (schematic loop with the extracted core).

| Corner | PM off / P / N (deg) | Loop gain at 20 MHz off / P / N (dB) | Suppression at 20 MHz off / P / N (dB) |
|---|---|---|---|
| tt | 71.3/96.9/100.6 | 5.2/7.7/7.6 | 5.6/9.2/9.1 |
| slow_hot | 78.8/89.2/94.1 | 2.2/5.2/5.1 | 3.5/7.6/7.6 |
| slow_cold | 72.3/105.2/108.9 | 5.0/7.2/7.1 | 5.5/8.8/8.8 |
| fast_cold | 62.6/109.7/108.4 | 8.1/10.1/10.1 | 8.2/10.9/10.9 |

## 4 LO drive

The LO is -3 dBm available from 50 ohm at frf - 20 MHz, through the bench model of the worst-case
balun (`bench/lib/lo_balun.sp`: coupled inductors with Q 10 at the LO frequency of each deck, 1.5 dB
and 2 degrees of imbalance at its loaded secondary). The peaking inductors hold Q 9.77 to 10.24 from
2.0 to 3.7 GHz (`make ind-q`).

The balun figures below come from `signoff sim signoff/docmixfe.toml balun` at the four corners, with
the extracted core as the load. The LO level stays at the -3 dBm frozen in the first step. At slow_hot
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

The table gives the drawn core's checks from the run above.

The drawn core (`signoff/mixer_core.toml`, kind analog) passed DRC with zero errors, LVS with a match
and its capacitance extraction (75.7 fF of wiring capacitance in all, 458.75 um2 of cell area), and
its one row, core_lo_rf_iso, read 99.7 to 103.5 dB at 2.0 GHz and
92.6 to 94.5 dB at 3.7 GHz over the four corners (Magic's netlist, every other block a schematic); the layout fault (a quad drain on the wrong IF rail)
failed lvs, so the faults check caught it.

## 6 Running it

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`), KLayout,
Magic and netgen, Python 3 with the packages in `requirements.txt` (gdstk draws the core), and
`signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off; `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`.

Two commands do everything on a fresh machine:

| Command     | What it does                                                                        |
|-------------|-------------------------------------------------------------------------------------|
| `make run`  | conversion bench at tt at both band edges; prints the gain and writes `doc/plots/conv_spectrum.png` |
| `make test` | the pytest cases, the core's GDS and its joined extraction, then `signoff run` of every configuration in `signoff/` |

These targets make the records that are too long for CI:

| Command                  | What it does                                                             |
|--------------------------|--------------------------------------------------------------------------|
| `make crossings`         | s11, startup, cmfb_loop and conv at the four corner crossings            |
| `make iip2`              | twotone at every corner and both band edges, no mismatch                 |
| `make iip2-draws`        | twotone, 20 fixed-seed draws at slow_hot at both band edges              |
| `make iip2-contributors` | ideal balun, one-tone floor, injected common mode, buffer alone          |
| `make balun`, `make ind-q` | LO balun figures, Q of the peaking inductor model                      |
| `make layout-plot`       | the layout picture in `doc/plots/`                                       |

`make sim BENCH=s11 CORNER=slow_cold` runs one bench at one corner while designing, and `make gmid`
regenerates the device tables. CI runs `.ci/run`, which checks the tools, installs the Python
packages and calls `make test`; it fails unless every sign-off ends in PASS or OPEN.

## 7 Benches

Every bench is a plain ngspice deck in `bench/`, fed through a real source impedance and loaded by the
next stage. Transient figures come from coherent FFTs and least-squares tone fits in `meas/` (Python).
The table gives the time of each bench run of the docmixfe sign-off above (`make times`, which is
`scripts/bench_times.py`).

| Bench | Runs | Median (s) | Longest (s) | Total (CPU min) |
|-------|------|------------|-------------|-----------------|
| cmfb_loop | 4 | 28 | 32 | 1.9 |
| conv | 48 | 76 | 257 | 67.4 |
| lo_leak | 48 | 34 | 40 | 21.9 |
| noise | 1 | 40 | 40 | 0.7 |
| s11 | 4 | 1 | 1 | 0.0 |
| startup | 4 | 1 | 2 | 0.1 |
| twotone | 8 | 762 | 789 | 153.5 |

Each time is the wall time of one ngspice run with its post script, with the other sign-offs running
beside it; a twotone run's total counts both of its processes. The spec check of docmixfe took
1516 s and the whole .ci/run 25.6 minutes (1537 s), within the 30 minute aim. The CI run of commit
fba094a on the earlier machine (8 Xeon cores at 2.0 GHz, Magic's netlist of the core) took
73 minutes, with conv at a median of 284 s. The last three runs of `make iip2-draws` shared the cores
with the first eight minutes or less of this run. A second `.ci/run` on a clean clone of commit
f0e852b, which changes only documents and the pending list's text, ran with nothing beside it in
1495 s and gave every figure of every configuration the same to the last digit.
Mismatch runs of conv skip the low range, because the gain step is not a mismatch row.

## 8 Open items

`signoff/pending` lists every row that is not met and every part that is not built yet. The design
review of the plan and of the first circuit, with the cover of each fault, is in
`doc/design_review.rst`, the IIP2 budget in `doc/iip2_budget.rst`, and the design failures met so far
in `doc/failures.rst`.
