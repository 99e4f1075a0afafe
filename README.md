# docmixfe

docmixfe is a 2.0 to 3.7 GHz receive front end IP for IHP SG13G2. A single-ended 50 ohm RF input
drives an inverter LNA with resistive feedback, an inductively peaked single-to-differential
stage (S2D) with a 12 dB gain range, and a source-driven switched-gm double-balanced mixer. The LO
reaches the quad's sources through an external 1:2 balun, so each transconductor is switched through
its source. A PMOS load with resistive common-mode sensing and one error amplifier sets the mixer
output common mode, and two self-biased inverters buffer the 20 MHz IF into the load. Every block is
an ngspice subcircuit on sg13_lv MOS, rsil and cap_cmim, sized from the gm/ID tables in `gmid/`.

## 1 Block diagram

```
          VDD                          LOP  LON (balun secondary, centre tap at VSS)
           |                             |    |
 RFIN --||-+-[LNA]--+--||--[S2D x4 units, steered]==||==[quad M1..M4]====[PMOS load]==||==[buffer]==> IFP/IFN
        Cin  |  Rf  |            |  Lp Q10               ^      |  ^          | sense R      1 kohm diff
             +-/\/\-+          GAIN                      | VGQ  |  +--[CMFB EA]+--- VCMREF   + 1 pF/side
 IREF --> [bias tree] --> S2D tails (vbn), quad gate bias (VGQ replica), EA tail
```

The blocks are one file each in `circuit/`, and `circuit/docmixfe.sp` holds the instances only.

| Block   | File          | Contents                                                              |
|---------|---------------|-----------------------------------------------------------------------|
| lna     | `lna.sp`      | input inductor and DC block, inverter (L 0.2 um) with its PMOS current mirror-set, rsil feedback with a Q 10 inductor |
| s2d     | `s2d.sp`      | coupling cap, replica gate bias, four pair units with steering cascodes, GAIN decode, quad-gate high-pass |
| mixer   | `mixer.sp`    | quad M1..M4, PMOS load pair, common-mode Miller compensation          |
| cmfb    | `cmfb.sp`     | 1 kohm rsil sense resistors, VCMREF divider, NMOS-input error amplifier |
| buffer  | `buffer.sp`   | two AC-coupled inverters (L 0.5 um), split self-bias with bypassed midpoint |
| bias    | `bias.sp`     | IREF reference unit (vbn), VGQ replica of four quad devices          |
| ind_q10 | `ind_q10.sp`  | lumped inductor, Q 10 at 2.85 GHz                                    |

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

The figures below come from one sign-off run, `signoff run signoff/docmixfe.toml` as called by
`make test` in a clean clone (signoff 1.6c, commit b7c47a5). Every figure is a
schematic figure on transistors with estimated wire loads; nothing is extracted yet and no model
exists yet. The first table gives the worst case of each row.

| Row            | Specification        | Worst                 | Where                            | Status          |
|----------------|----------------------|-----------------------|----------------------------------|-----------------|
| cg_hi_typ      | at least 24 dB       | 29.95 dB              | tt, 2.0 GHz (33.76 dB at 3.7)    | met             |
| cg_hi          | at least 21 dB       | 26.01 dB              | slow_cold, 2.0 GHz               | met             |
| cg_hi_mc       | at least 21 dB       | 26.96 dB              | slow_hot, 2.0 GHz, 20 seeds      | met             |
| gain_step      | 10 to 14 dB          | 10.49 to 11.89 dB     | slow_hot, 3.7 GHz (lowest)       | met             |
| s11            | at most -9 dB        | -10.54 dB             | fast_cold                        | met             |
| lo_rf_iso      | at least 50 dB       | 92.7 dB               | slow_hot, 3.7 GHz                | met             |
| lo_rf_iso_mc   | at least 50 dB       | 91.6 dB               | slow_hot, 3.7 GHz, 20 seeds      | met             |
| power          | at most 24 mW        | 11.07 mW              | tt, 3.7 GHz                      | met             |
| cmfb_pm        | at least 45 deg      | 62.4 deg              | fast_cold, LO off                | met             |
| startup_lna    | at most 2 us         | 0 us                  | settled by the end of the ramp   | met             |
| startup_buffer | at most 2 us         | 0.26 us               | slow_hot                         | met             |
| startup_cm     | at most 2 us         | 0 us                  | settled by the end of the ramp   | met             |
| iip2_yield     | 95 % of draws        | not measured          | needs the model                  | pending         |
| model_cg_hi, model_cg_lo | at most 1 dB | not measured         | needs the model                  | pending         |
| nf_dsb (stretch) | at most 5 dB       | 10.18 dB (estimate)   | tt, held-phase .noise            | missed, stretch |
| iip3_lo (stretch) | at least -10 dBm  | not measured          | needs the model                  | pending         |

The same run gives these figures per corner (2.0 / 3.7 GHz where the row has a frequency).

| Figure                 | tt            | slow_hot      | slow_cold     | fast_cold     |
|------------------------|---------------|---------------|---------------|---------------|
| cg_hi (dB)             | 29.95 / 33.76 | 27.08 / 28.00 | 26.01 / 30.68 | 29.02 / 36.46 |
| gain_step (dB)         | 11.68 / 11.29 | 10.93 / 10.49 | 11.76 / 11.49 | 11.89 / 11.67 |
| s11, worst (dB)        | -16.92        | -16.06        | -14.28        | -10.54        |
| lo_rf_iso (dB)         | 105.6 / 94.4  | 101.8 / 92.7  | 108.0 / 96.7  | 109.5 / 96.0  |
| cmfb_pm (deg)          | 70.9          | 78.2          | 71.4          | 62.4          |
| startup_buffer (us)    | 0.151         | 0.257         | 0.128         | 0.083         |

The IF output spectrum of the conversion bench at tt (`make run`, schematic) shows the 20 MHz
product 16 to 20 dB above the -40 dBm input's half EMF and the LO products well below it.

![IF output spectrum at tt](doc/plots/conv_spectrum.png)

The planted fault (error-amplifier inputs swapped) reads 5 us, the whole run, on startup_cm at every
corner, and the faults check catches it. The noise figure is an estimate from .noise with the LO
held in each phase, because ngspice has no periodic noise analysis.


## 4 LO drive

The LO is -3 dBm available from 50 ohm at frf - 20 MHz, through the bench model of the worst-case
balun (`bench/lib/lo_balun.sp`: coupled inductors, Q 10, 1.5 dB and 2 degrees of imbalance at its
loaded secondary). `bench/balun.sp` prints the imbalance, the LO peak at LOP and LON and the quad's
average current at both band edges.

The balun bench figures below are schematic figures from `make balun` (`signoff sim` of
`bench/balun.sp` at the four corners). The peak swing stays under the 0.35 V ceiling at every corner,
so the LO level stays at -3 dBm.

| Corner    | frf     | Amplitude imbalance | Phase imbalance | LO peak LOP / LON | Quad current |
|-----------|---------|---------------------|-----------------|-------------------|--------------|
| tt        | 2.0 GHz | 1.53 dB             | -1.99 deg       | 0.273 / 0.223 V   | 0.73 mA      |
| tt        | 3.7 GHz | 1.50 dB             | -2.20 deg       | 0.325 / 0.260 V   | 0.95 mA      |
| slow_hot  | 2.0 GHz | 1.54 dB             | -1.98 deg       | 0.279 / 0.229 V   | 0.60 mA      |
| slow_hot  | 3.7 GHz | 1.52 dB             | -2.19 deg       | 0.337 / 0.272 V   | 0.81 mA      |
| slow_cold | 2.0 GHz | 1.53 dB             | -2.00 deg       | 0.269 / 0.219 V   | 0.80 mA      |
| slow_cold | 3.7 GHz | 1.50 dB             | -2.21 deg       | 0.318 / 0.253 V   | 1.04 mA      |
| fast_cold | 2.0 GHz | 1.52 dB             | -2.01 deg       | 0.265 / 0.216 V   | 0.89 mA      |
| fast_cold | 3.7 GHz | 1.49 dB             | -2.22 deg       | 0.311 / 0.246 V   | 1.13 mA      |

## 5 Running it

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`), Python 3
with the packages in `requirements.txt`, and `signoff`, the project's sign-off tool. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the
pending list in `signoff/pending`.

Two commands do everything on a fresh machine:

| Command     | What it does                                                                        |
|-------------|-------------------------------------------------------------------------------------|
| `make run`  | conversion bench at tt at both band edges; prints the gain and writes `doc/plots/conv_spectrum.png` |
| `make test` | the pytest cases of the measurement code, then `signoff run signoff/docmixfe.toml`  |

`make sim BENCH=s11 CORNER=slow_cold` runs one bench at one corner while designing, and `make gmid`
regenerates the device tables. CI runs `.ci/run`, which installs the Python packages and calls
`make test`; it fails unless the sign-off ends in PASS or OPEN.

## 6 Benches

Every bench is a plain ngspice deck in `bench/`, fed through a real source impedance and loaded by the
next stage. Transient figures come from coherent FFTs in `meas/` (Python). The table gives the CPU time
of each bench run from the sign-off logs.

| Bench     | Runs | Median (s) | Longest (s) | Total (CPU min) |
|-----------|------|------------|-------------|-----------------|
| conv      | 48   | 125        | 137         | 78.6            |
| lo_leak   | 48   | 26         | 31          | 16.5            |
| cmfb_loop | 4    | 20         | 21          | 1.3             |
| noise     | 1    | 19         | 19          | 0.3             |
| startup   | 4    | 1          | 1           | 0.1             |
| s11       | 4    | 1          | 1           | 0.0             |

Each time is the wall time of one single-threaded ngspice run with its post script, from the sign-off
run above (`make times` prints it from `build/signoff/docmixfe/spec`). The spec check took 744 s on
8 cores, and the faults check reused its clean results. The conv mismatch runs keep both ranges.

## 7 Open items

`signoff/pending` lists every row that is not met and every part that is not built yet. The design
review of the plan and its cover are in `doc/design_review.rst`, and the design failures met so far in
`doc/failures.rst`.
