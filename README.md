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
`signoff/`) in a clean clone of commit 3dfec0d with `.ci/run` (signoff 1.6c). The mixer core is the
extracted layout (Magic, capacitance only) inside the whole circuit in every conv, lo_leak and twotone
run; every other block is a schematic on transistors with estimated wire loads. No model exists yet.
The first table gives the worst case of each row.

| Row            | Specification        | Worst                 | Where                              | View                    | Status          |
|----------------|----------------------|-----------------------|------------------------------------|-------------------------|-----------------|
| cg_hi_typ      | at least 24 dB       | 28.90 dB              | tt, 3.7 GHz (29.76 at 2.0)         | extracted core in chain | met             |
| cg_hi          | at least 21 dB       | 22.48 dB              | slow_hot, 3.7 GHz                  | extracted core in chain | met             |
| cg_hi_mc       | at least 21 dB       | 21.53 dB              | slow_hot, 3.7 GHz, 20 seeds        | extracted core in chain | met             |
| gain_step      | 10 to 14 dB          | 11.55 to 11.88 dB     | tt, 3.7 GHz (lowest)               | extracted core in chain | met             |
| s11            | at most -9 dB        | -13.35 dB             | slow_hot                           | extracted core in chain | met             |
| lo_rf_iso      | at least 50 dB       | 92.8 dB               | tt, 3.7 GHz                        | extracted core in chain | met             |
| lo_rf_iso_mc   | at least 50 dB       | 92.7 dB               | slow_hot, 3.7 GHz, 20 seeds        | extracted core in chain | met             |
| core_lo_rf_iso | at least 50 dB       | 92.8 dB               | tt, 3.7 GHz (mixer_core)           | extracted core in chain | met             |
| power          | at most 24 mW        | 10.41 mW              | tt, 3.7 GHz                        | extracted core in chain | met             |
| cmfb_pm        | at least 45 deg      | 62.6 deg              | fast_cold, LO off                  | extracted core in chain | met             |
| startup_lna    | at most 2 us         | 0 us                  | settled by the end of the ramp     | extracted core in chain | met             |
| startup_buffer | at most 2 us         | 0.26 us               | slow_hot                           | extracted core in chain | met             |
| startup_cm     | at most 2 us         | 0 us                  | settled by the end of the ramp     | extracted core in chain | met             |
| cg_hi (project row, ss 1.08 V -40 C bcs) | at least 21 dB | 22.43 dB  | 2.0 GHz (25.17 at 3.7)             | extracted core in chain | met             |
| iip2_nominal (project row) | at least +28 dBm | +30.1 dBm | slow_cold, 3.7 GHz; 5 points measured                  | extracted core in chain | pending: 3 of 8 points give no figure |
| iip2_yield     | 95 % of draws        | not measured          | needs the model                    |                         | pending         |
| model_cg_hi, model_cg_lo | at most 1 dB | not measured         | needs the model                    |                         | pending         |
| nf_dsb (stretch) | at most 5 dB       | 13.84 dB (estimate)   | tt, held-phase .noise              | extracted core in chain | missed, stretch |
| iip3_lo (stretch) | at least -10 dBm  | not measured          | needs the model                    |                         | pending         |

The same run gives these figures per corner (2.0 / 3.7 GHz where the row has a frequency).

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| cg_hi (dB) | 29.76 / 28.90 | 25.71 / 22.48 | 27.45 / 27.29 | 31.18 / 33.82 |
| cg_lo (dB) | 17.99 / 17.35 | 14.01 / 10.90 | 15.58 / 15.61 | 19.30 / 22.20 |
| gain_step (dB) | 11.77 / 11.55 | 11.70 / 11.58 | 11.87 / 11.68 | 11.88 / 11.62 |
| s11, worst (dB) | -20.09 | -13.35 | -25.68 | -16.93 |
| lo_rf_iso (dB) | 100.9 / 92.8 | 99.9 / 93.1 | 103.2 / 94.8 | 103.8 / 93.4 |
| cmfb_pm (deg) | 71.3 | 78.8 | 72.3 | 62.6 |
| startup_buffer (us) | 0.158 | 0.257 | 0.127 | 0.085 |
| power at 3.7 GHz (mW) | 10.41 | 7.07 | 8.23 | 16.27 |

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
corner ranges (configuration `crossings/crossings.toml`, extracted core, schematic elsewhere). The
table gives its figures (2.0 / 3.7 GHz where the bench has a frequency). cg_hi at ss, 1.08 V, -40 C
with bcs passives is also a project row in CI (`signoff/crossing_ss_bcs.toml`, 21 dB at both band
edges), which read 22.43 / 25.17 dB in the run above.

| Figure                      | ff 1.08 V 85 C bcs | ss 1.08 V -40 C bcs | ff 1.32 V -40 C wcs | ss 1.32 V 85 C wcs |
|-----------------------------|--------------------|---------------------|---------------------|--------------------|
| cg_hi (dB)                  | 26.21 / 25.30      | 22.43 / 25.17       | 32.62 / 32.21       | 28.69 / 25.42      |
| cg_lo (dB)                  | 14.56 / 13.88      | 10.56 / 13.49       | 20.78 / 20.61       | 16.97 / 13.85      |
| gain_step (dB)              | 11.65 / 11.43      | 11.88 / 11.68       | 11.84 / 11.60       | 11.71 / 11.57      |
| s11, worst (dB)             | -15.86             | -20.28              | -22.30              | -14.86             |
| startup lna / buffer / cm (us) | 0 / 0.175 / 0   | 0 / 0.081 / 0       | 0 / 0.126 / 0       | 0 / 0.267 / 0      |
| cmfb_pm (deg)               | 68.6               | 61.1                | 73.4                | 76.7               |
| S2D pair / cascode Vds, least (V) | 0.284 / 0.233 | 0.196 / 0.410     | 0.442 / 0.414       | 0.466 / 0.396      |
| power at 3.7 GHz (mW)       | 9.79               | 10.22               | 12.94               | 9.78               |

Every row holds at the crossings. Over the four corners and the four crossings the high-range gain
spans 22.43 to 32.62 dB at 2.0 GHz (10.2 dB) and 22.48 to 33.82 dB at 3.7 GHz (11.3 dB), so the spread is still above the 8 dB aim. The self-biased buffer alone spans 4.0 to
12.7 dB over them, and the constant-gm S2D with its overdrive trim takes back only part of it.

### 3.2 IIP2 on transistors

The twotone bench drives the whole circuit in the high range with tones at f_LO + 15 and f_LO + 35
MHz through 50 ohm, at -45 and -35 dBm a tone, records 600 ns at each level, averages each record over
one LO period and fits every 5 MHz line up to 200 MHz over the last 400 ns with a linear drift term.
IIP2 and IIP3 are extrapolated from both levels, and a run whose IM2 slope is more than 0.3 dB/dB off
2 dB/dB, or whose IM3 slope is more than 0.3 dB/dB off 3 dB/dB, fails. With one tone only (tt,
2.0 GHz, -40 dBm) the 20 MHz line stood at -113 dBc, the numerical floor, worth +73 dBm.

The table gives the iip2_nominal row of the run above (extracted core).

| Corner | frf | IIP2 (dBm) | IM2 slope | IIP3 (dBm) | IM3 slope | mixer-output IIP2 (dBm) | gain at -45 dBm (dB) | quad gates (dB, deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.0 GHz | +41.8 | 1.79 | -11.4 | 3.05 | +41.3 | 30.1 | -1.17, -4.2 |
| tt | 3.7 GHz | +36.3 | 1.81 | -10.6 | 3.07 | +35.4 | 29.3 | -1.59, -7.1 |
| slow_hot | 2.0 GHz | fails: IM2 grows 1.31 dB/dB | | | | | | |
| slow_hot | 3.7 GHz | fails: IM2 grows 1.37 dB/dB | | | | | | |
| slow_cold | 2.0 GHz | +34.0 | 2.02 | -10.6 | 2.93 | +34.2 | 27.7 | -1.57, -5.3 |
| slow_cold | 3.7 GHz | +30.1 | 1.71 | -10.1 | 3.03 | +31.0 | 27.7 | -2.01, -9.1 |
| fast_cold | 2.0 GHz | +39.0 | 1.82 | -12.0 | 2.91 | +39.6 | 31.4 | -0.99, -2.3 |
| fast_cold | 3.7 GHz | fails: IM2 grows 1.64 dB/dB | | | | | | |

Three points have no figure, because their runs fail the slope check: at slow_hot at both band edges
and at fast_cold at 3.7 GHz the 20 MHz line grows only 1.3 to 1.6 dB/dB between the two levels, a
floor under the product that the 600 ns records do not resolve (a 1.2 us record at slow_hot and
2.0 GHz read a slope of 3.1 at +47.5 dBm). The row stands on the pending list. Every point that has
a figure is at +30.1 dBm or better.

`make iip2-draws` runs 20 fixed-seed mismatch draws (seed 1) at slow_cold, the corner with the lowest
nominal figure, at both band edges. It ran the 2.0 GHz draws (extracted core); the 20 draws at 3.7 GHz
were not run in the time this record had, and stay on the pending list. Six of the twenty runs pass
the bench's own slope checks, at +33.5 to +42.5 dBm. Fourteen fail them, three on the IM2 slope and
eleven on the IM3 slope, so signoff gives them no figure. The table also gives, for every draw, the
IIP2 read from the same two records with the post script's own fits but without the IM3 check
(`meas/twotone_post.py` functions run on the records afterwards), and the IIP2 at the mixer output.

| Draw (sample) | twotone verdict                      | IIP2 at IFP/IFN (dBm), IM2 slope | IIP2 at the mixer output (dBm), IM2 slope |
|---------------|--------------------------------------|----------------------------------|-------------------------------------------|
| 10001         | fails, IM3 slope 2.13                | +30.1, 2.16                      | +30.5, 1.90                               |
| 10002         | fails, IM2 slope 1.68                | +32.3, 1.68                      | +36.6, 2.18                               |
| 10003         | +33.5                                | +33.5, 1.92                      | +34.2, 1.90                               |
| 10004         | fails, IM2 slope 1.28                | +45.2, 1.28                      | +48.9, 1.81                               |
| 10005         | +41.2                                | +41.2, 1.96                      | +33.7, 2.05                               |
| 10006         | +42.1                                | +42.1, 1.83                      | +38.1, 1.72                               |
| 10007         | fails, IM3 slope 2.12                | +28.7, 2.07                      | +31.1, 1.83                               |
| 10008         | fails, IM3 slope 2.66                | +33.3, 1.74                      | +43.4, 1.97                               |
| 10009         | +35.2                                | +35.2, 2.10                      | +30.4, 1.97                               |
| 10010         | +39.1                                | +39.1, 1.91                      | +32.6, 1.89                               |
| 10011         | fails, IM3 slope 2.68                | +36.1, 1.99                      | +32.7, 1.88                               |
| 10012         | fails, IM3 slope 2.67                | +37.8, 2.05                      | +33.0, 1.89                               |
| 10013         | fails, IM3 slope 2.68                | +26.1, 2.00                      | +33.1, 1.99                               |
| 10014         | fails, IM3 slope 2.64                | +30.4, 1.98                      | +35.2, 1.85                               |
| 10015         | fails, IM2 slope 2.37                | +49.6, 2.37                      | +34.3, 1.88                               |
| 10016         | fails, IM3 slope 2.54                | +34.1, 2.15                      | +30.4, 1.95                               |
| 10017         | fails, IM3 slope 1.86                | +38.4, 2.25                      | +34.1, 1.61                               |
| 10018         | +42.5                                | +42.5, 1.89                      | +36.9, 1.84                               |
| 10019         | fails, IM3 slope 2.46                | +28.4, 1.94                      | +31.7, 1.81                               |
| 10020         | fails, IM3 slope 2.34                | +29.1, 1.96                      | +33.6, 1.72                               |

Read without the IM3 check, no draw is under +25 dBm (the lowest is +26.1 dBm) and the median is
+34.7 dBm, against the aim of at most one draw under +25 dBm and a median of +30 dBm or better. That
aim is not met as the bench judges it, because most runs fail its checks. The failures come from the
buffer: the LO switches on at t = 0, the quad mismatch moves the mixer output's differential level
by a few millivolts, and the AC-coupled buffer (0.4 us) has not settled from it in a 600 ns record,
so the weak IM2 and IM3 lines at IFP/IFN move between the two levels. The mixer-output IIP2 is
+30.4 dBm or better in every draw.

The contributors were measured apart, and `doc/iip2_budget.rst` holds the budget by contributor with
the run of each figure.

### 3.3 Common-mode loop

cmfb_loop holds each LO phase at its own side's level, so the two phases differ as the balun does, and
prints the loop gain and the common-mode suppression at 20 MHz for each state. The table gives the
figures of the run above (schematic loop with the extracted core).

| Corner | PM off / P / N (deg) | Loop gain at 20 MHz off / P / N (dB) | Suppression at 20 MHz off / P / N (dB) |
|---|---|---|---|
| tt | 71.3/97.0/100.5 | 5.2/7.7/7.6 | 5.6/9.2/9.1 |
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

![Drawn mixer core](doc/plots/mixer_core_layout.png)

The table gives the drawn core's checks from the run above.

The drawn core (`signoff/mixer_core.toml`, kind analog) passed DRC with zero errors, LVS with a match
and its capacitance extraction (75.7 fF of wiring capacitance in all, 458.75 um2 of cell area), and
its one row, core_lo_rf_iso, read 99.9 to 103.8 dB at 2.0 GHz and
92.8 to 94.8 dB at 3.7 GHz over the four corners; the layout fault (a quad drain on the wrong IF rail)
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
| `make test` | the pytest cases of the measurement code, the core's GDS, then `signoff run` of every configuration in `signoff/` |

These targets make the records that are too long for CI:

| Command                  | What it does                                                             |
|--------------------------|--------------------------------------------------------------------------|
| `make crossings`         | s11, startup, cmfb_loop and conv at the four corner crossings            |
| `make iip2`              | twotone at every corner and both band edges, no mismatch                 |
| `make iip2-draws`        | twotone, 20 fixed-seed draws at slow_cold at both band edges             |
| `make iip2-contributors` | ideal balun, one-tone floor, injected common mode, buffer alone          |
| `make balun`, `make ind-q` | LO balun figures, Q of the peaking inductor model                      |
| `make layout-plot`       | the layout picture in `doc/plots/`                                       |

`make sim BENCH=s11 CORNER=slow_cold` runs one bench at one corner while designing, and `make gmid`
regenerates the device tables. CI runs `.ci/run`, which checks the tools, installs the Python
packages and calls `make test`; it fails unless every sign-off ends in PASS or OPEN.

## 7 Benches

Every bench is a plain ngspice deck in `bench/`, fed through a real source impedance and loaded by the
next stage. Transient figures come from coherent FFTs and least-squares tone fits in `meas/` (Python).
The table gives the time of each bench run of the docmixfe sign-off above (`make times`).

| Bench | Runs | Median (s) | Longest (s) | Total (CPU min) |
|-------|------|------------|-------------|-----------------|
| cmfb_loop | 4 | 57 | 58 | 3.7 |
| conv | 48 | 134 | 315 | 101.4 |
| lo_leak | 48 | 59 | 79 | 39.9 |
| noise | 1 | 47 | 47 | 0.8 |
| s11 | 4 | 1 | 1 | 0.1 |
| startup | 4 | 2 | 2 | 0.2 |
| twotone | 8 | 939 | 1088 | 98.1 |

Each time is the wall time of one single-threaded ngspice run with its post script. These times come from the second clean-clone run, with nothing else running on the eight cores. The
spec check of docmixfe took 2221 s, set by the four 3.7 GHz twotone runs, which start last and
take 16 to 18 minutes each with the tightened tolerances. The whole .ci/run took about 45 minutes,
against the 30 minute aim; the item stands on the pending list.
Mismatch runs of conv skip the low range, because the gain step is not a mismatch row.

## 8 Open items

`signoff/pending` lists every row that is not met and every part that is not built yet. The design
review of the plan and of the first circuit, with the cover of each fault, is in
`doc/design_review.rst`, the IIP2 budget in `doc/iip2_budget.rst`, and the design failures met so far
in `doc/failures.rst`.
