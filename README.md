# DAPIX

DAPIX is a 2.44 GHz direct-conversion I/Q up-converter for the radio of a
wearable medical patch, on SKY130 at 1.8 V. It takes I and Q baseband and
gives a differential RF drive for an external power amplifier. Its main figure
is sideband rejection, untrimmed, over corners and mismatch.

The LO is split into I and Q by an RC-CR network of res_high_po and
cap_mim_m3_1, and two-stage CML limiters on each phase remove the amplitude
error that the network shows away from w = 1/RC. Two Gilbert-cell mixers with
resistor-degenerated nfet_01v8 transconductors sum their currents into an LC
tank, and a cascode driver feeds 100 ohm differential through an output
L-match. A constant-gm bias with start-up sets every current. Coils are
lumped models with a Q of 10, outside the layout.

```
LO_P/N --[AC couple, bias to V_CM, LC low-pass, 3fLO trap]--+--[RC-CR]--+--[limiter 1]--[limiter 2]-- LOI --> mixer I --+
                                                            (lo_core)   +--[limiter 1]--[limiter 2]-- LOQ --> mixer Q --+
BBI_P/N ---------------------------------------------------------------------------------------------> mixer I          |
BBQ_P/N ---------------------------------------------------------------------------------------------> mixer Q          |
                                                              [tank: MIM, poly shunt, coil per side to VDD] <----------+
                                                                                |
                                                          [cascode driver, output L-match] --> RF_P/N (100 ohm diff)
bias (constant-gm, start-up) --> 50 uA to lo_core, each mixer and the driver
```

## Results

The table gives every row of the specification with its worst figure over the
corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). Every block is
transistors and every figure comes from the schematic with estimated wire
capacitance. The LO core is not drawn yet, so no figure is from an extracted
layout. All figures come from the run `signoff run signoff/dapix.toml` of
2026-12-20 (the run that `make test` makes), listed per corner in
`build/signoff/dapix/spec/values.csv`.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Sideband rejection, 10 MHz tone | >= 30 dB | 72.3 | 41.7 | 49.6 | schematic |
| Sideband rejection, worst of 20 seeds, 38.125 MHz | >= 26 dB | 37.9 | | | schematic |
| Carrier rejection, worst of 20 seeds | >= 30 dB | 41.9 | | | schematic |
| Conversion gain | >= 0 dB | 4.76 | 2.13 | 5.15 | schematic |
| LO-3fBB counter-intermodulation | <= -35 dBc | -49.2 | | | schematic |
| Supply current at 1.8 V | <= 30 mA | 18.1 | | | schematic |
| EVM, 64-QAM OFDM | <= -25 dB | not built | | | model |
| Bias start-up settling | <= 2 us | 0.95 | 1.18 | 0.97 | schematic |
| Constant-gm loop gain peak | <= -1 dB | -4.97 | -5.17 | -4.64 | schematic |
| Output noise at 40 MHz offset (stretch) | <= -135 dBm/Hz | -146.2 | -149.7 | -144.6 | schematic, .noise estimate |
| Sideband rejection, every corner (stretch) | >= 35 dB | 72.3 | 41.7 | 49.6 | schematic |
| Quadrature error at the limiter-2 outputs (project) | within 2.5 deg | 0.03 | 0.87 | -0.20 | schematic |

The open rows, with their best figures, are in `signoff/pending`. The
datasheet is `doc/datasheet.rst`.

## Commands

The main job runs the whole path at typical and prints its figures:

    make path

The tests run pytest on the measurement code, then `signoff run` on each
configuration in `signoff/`, then print `signoff/pending`:

    make test

CI (`.ci/run`) installs what it uses, builds the gm/ID tables from source and
runs `make test`.

## Tools

The project needs `signoff`, the sign-off command installed on the design
machines, and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF
OPEN` means that every failure is listed in `signoff/pending`. It also needs
ngspice, the sky130A PDK under `$PDK_ROOT`, and Python 3 with numpy, scipy and
pytest. The plots (`make plots`) also use matplotlib.

## Bench times

Each bench's time-out in `signoff/dapix.toml` is about four times its first
measured run at tt on one thread, given below.

| Bench | What it runs | First run at tt |
|---|---|---|
| path | whole circuit, 10 MHz tone, 40 ns settling and 100 ns record | 41 s |
| mismatch | whole circuit, 38.125 MHz tone, 40 ns settling and 26.2 ns record | 19 s per seed (59 s for 20 seeds on 8 cores) |
| core | lo_core with the bench LO, loaded by both mixers | 5.6 s |
| noise | .noise with the switches held | 3 s |
| startup | bias from a 1 us supply ramp, 10 us | 2.1 s |
| bias_loop | constant-gm loop gain, .ac | 1.3 s |

The whole `signoff run signoff/dapix.toml` took 84 s on 8 cores, and `.ci/run`
in a clean clone with an empty HOME took 1 min 42 s on 2026-12-20.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one block per file, hand-written SPICE |
| benches/ | ngspice decks of the benches and the gm/ID sweep |
| dapix/ | measurement code (coherent extraction, post scripts, gm/ID tables, plots) |
| tests/ | pytest tests, tests/cases for inputs written here, tests/faults for planted faults |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | datasheet, design review, failures and plots |
