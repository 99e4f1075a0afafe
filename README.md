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
`signoff/`) in a clean clone of commit fba094a with `.ci/run` (signoff 1.6c), on an 8-core machine
with 2.0 GHz Xeon cores. Every row's figure is the same to the last digit as in the sign-off of commit
3dfec0d, which the circuits have not changed since. The mixer core is the extracted layout (Magic,
capacitance only) inside the whole circuit in every conv, lo_leak and twotone run; every other block
is a schematic on transistors with estimated wire loads. No model exists yet.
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
| iip2_nominal (project row) | at least +28 dBm | no figure in CI | all 8 runs stopped at the 30-minute run limit; +29.76 dBm at slow_cold, 3.7 GHz in an earlier signoff sim (section 3.2) | extracted core in chain | pending |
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

**Run time.** On this machine (8 cores at 2.0 GHz) the 3.7 GHz runs do not finish within the
bench's 30 minutes, the most a sign-off run may take: a 60 ns trial of level b at slow_cold took
137 s of one core at 1e-5 and 185 s at 3e-6, so a 3.7 GHz record takes about 23 and 31 minutes
alone, and a 2.0 GHz run about 15 minutes. In CI the eight runs put 16 processes on the eight cores.
The iip2_nominal row therefore stays on the pending list, and `doc/failures.rst` (section 12) gives
what was tried. With level a at a reltol of 1e-5 too (`signoff sim signoff/docmixfe.toml twotone
--corner C --samples 0 --at frf=3.7e9 --at tol_rel_a=1e-5`, three corners side by side on the bench of
commit fba094a), the 3.7 GHz runs finished in 24 to 26 minutes and read slow_cold +29.56 dBm (IM2 slope
1.90), tt +34.66 dBm (1.93) and fast_cold +32.64 dBm (1.81), within 0.2 dB of the table below.

The table gives the eight nominal points from one `signoff sim signoff/docmixfe.toml twotone` at each
corner on the bench of commit e562c83 (the present bench), run on the machine of the earlier work,
where a 3.7 GHz run took 19 to 22 minutes; its records were not kept. The slow_cold 2.0 GHz point was
run again here (`make iip2-draws`, nominal point) and read +34.05 dBm with slope 1.98 again.
Extracted core in the chain, schematic elsewhere, no mismatch.

| Corner | IIP2 at 2.0 GHz (dBm), IM2 slope | IIP2 at 3.7 GHz (dBm), IM2 slope |
|---|---|---|
| tt | +40.60, 1.87 | +34.68, 1.93 |
| slow_hot | +41.13, 2.00 | +34.43, 1.99 |
| slow_cold | +34.05, 1.98 | +29.76, 1.94 |
| fast_cold | +38.75, 1.92 | +32.68, 1.82 (IM3 slope 3.17, IIP3 -14.2 dBm) |

Every point is at +28 dBm or better; the lowest is slow_cold at 3.7 GHz, +29.76 dBm.

In the CI run above all eight twotone runs were stopped at the 30-minute run limit: with 16
processes on the eight cores not even the 2.0 GHz runs finished, so the row gives no figure there.

`make iip2-draws` runs 20 fixed-seed mismatch draws (seed 1, samples 10001 to 10020) at slow_cold,
the corner with the lowest nominal figure, at both band edges. At 2.0 GHz the figures come from that
command on commit e562c83, whose records were not kept; the nominal point and draws 10001 and
10002 were run again here on commit dd49f9f and read the same to 0.01 dB (10001: +29.09 dBm, IM2 slope
1.95, mixer output +30.60 dBm; 10002: +32.97 dBm, 2.02, +34.68 dBm). Every draw passed both slope
checks.

| Draws (2.0 GHz) | IIP2 at IFP/IFN (dBm) |
|---|---|
| 10001 to 10005 | +29.09, +32.97, +33.21, +51.15, +41.84 |
| 10006 to 10010 | +41.75, +28.23, +33.98, +34.38, +37.90 |
| 10011 to 10015 | +35.60, +36.55, +26.10, +30.27, +46.14 |
| 10016 to 10020 | +33.79, +36.52, +43.03, +28.22, +28.72 |

No draw is under +25 dBm (the lowest is +26.10 dBm) and the median is +34.18 dBm, so the aim at
2.0 GHz (at most one draw under +25 dBm, a median of +30 dBm or better) is met. At 3.7 GHz the draws
were first run here with `signoff sim signoff/docmixfe.toml twotone --corner slow_cold --samples 20
--seed 1 -j 5 --at frf=3.7e9`, and the first five runs were stopped at the 30-minute limit with level a
unfinished. They were then run with level a at a reltol of 1e-5 (the same command with `-j 4 --at
tol_rel_a=1e-5`, on the bench of commit 992cc2d), which finishes in about 25 minutes; the sim was
ended by hand after the nominal point and seven draws. Extracted core, slow_cold, 3.7 GHz:

| Draw | IIP2 at IFP/IFN (dBm) | IM2 / IM3 slope | mixer-output IIP2 (dBm) |
|---|---|---|---|
| nominal | +29.56 | 1.90 / 3.02 | +30.11 |
| 10001 | +26.25 | 2.01 / 3.03 | +27.63 |
| 10002 | +30.69 | 1.97 / 3.00 | +32.57 |
| 10003 | +28.98 | 1.99 / 3.03 | +29.87 |
| 10004 | fails, IM2 slope 1.65 (would read +37.4) | | +40.28 |
| 10005 | +34.72 | 1.81 / 3.03 | +30.57 |
| 10006 | +32.35 | 1.89 / 3.03 | +31.64 |
| 10007 | +24.99 | 1.93 / 3.02 | +27.50 |
| 10008 to 10020 | not run | | |

Draws 10001 to 10003 read within 0.2 dB of an earlier run at a reltol of 3e-6 (+26.10, +30.53,
+28.90 dBm). Draw 10004 has the highest IIP2 of the seven, and its -45 dBm line sits at the floor of
the looser tolerance. One draw, 10007, is already under +25 dBm, and the median of the six with a
figure is +29.84 dBm, so the 3.7 GHz aim (at most one under +25 dBm, median +30 dBm or better) is not
met on what was run. The suspected cause is the RF imbalance at the quad gates, 2.01 dB and
-9.1 degrees at slow_cold and 3.7 GHz (the 1e-5 run above), against 1.57 dB and -5.3 degrees at
2.0 GHz; the S2D's tail capacitance is the suspected source, which has not been run apart. Both items
stand on the pending list.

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
The table gives the time of each bench run of the docmixfe sign-off above (`make times`, which is
`scripts/bench_times.py`).

| Bench | Runs | Median (s) | Longest (s) | Total (CPU min) |
|-------|------|------------|-------------|-----------------|
| cmfb_loop | 4 | 96 | 97 | 6.2 |
| conv | 48 | 284 | 912 | 247.7 |
| lo_leak | 48 | 110 | 159 | 76.2 |
| noise | 1 | 119 | 119 | 2.0 |
| s11 | 4 | 2 | 3 | 0.1 |
| startup | 4 | 5 | 5 | 0.3 |
| twotone | 8 | 1800, stopped | 1800, stopped | about 480 (two processes a run) |

Each time is the wall time of one ngspice run with its post script, with the other sign-offs running
beside it. The twotone row is read off the run folders by hand, because a stopped run's log ends
early and the script reads it as a 1 to 2 minute run; every twotone run was stopped at 30 minutes,
and each runs two processes. The spec check of docmixfe took 4394 s and the whole .ci/run 73
minutes, against the 30 minute aim; the item stands on the pending list. This machine runs conv
about twice as slowly as the one of the sign-off of commit 3dfec0d (median 284 s against 134 s).
Mismatch runs of conv skip the low range, because the gain step is not a mismatch row.

## 8 Open items

`signoff/pending` lists every row that is not met and every part that is not built yet. The design
review of the plan and of the first circuit, with the cover of each fault, is in
`doc/design_review.rst`, the IIP2 budget in `doc/iip2_budget.rst`, and the design failures met so far
in `doc/failures.rst`.
