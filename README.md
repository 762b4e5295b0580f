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

carrier-leak trim:
  CODE_I[7:0] --> trim DAC at mixer I's switch sources (COM_P/N)
  CODE_Q[7:0] --> trim DAC at mixer Q's switch sources (COM_P/N)
  tank --[tap]--[chopper]--[LOI and LOQ down-mixers]--[gain, low-pass]--[auto-zeroed comparator]--> CMP
  rtl/trim.sv (CLK, RST_N, START) --> codes, CHOP, SEL_Q, AZ, LATCH, DET_EN; DONE, TRIM_FAIL
```

The carrier-leak trim adds an 8-bit current DAC at each mixer's switch
sources, a detector on the tank with an auto-zeroed comparator, and the trim
logic, a macro of sky130_fd_sc_hd cells that searches both codes after START.
The analog top takes the codes and controls as pins and gives CMP. The
specification's untrimmed benches hold both codes at mid-scale with the
detector off and simulate `dapix_idle`, in which the detector is reduced to
its load on the tank and the LO ports; the trim bench simulates `dapix`
whole.

## Results

The table follows section 5.1 of the datasheet (`doc/datasheet.rst`): every
row of the specification and of the project with its worst figure over the
five sign-off corners (tt, ss_cold, ff_hot, and the crossings
ff_rhigh_hot_lv and ff_cold_hv, defined in the datasheet). The LO core is
drawn and every bench that instantiates it simulates its extraction, with
Magic's fingers merged per transistor; the bias, mixers, tank, driver and
the trim blocks are schematics with estimated wire capacitance. The
untrimmed rows were run on `dapix_idle` with both codes at mid-scale.
Figures come from the clean-clone CI run of 2026-12-21 on 5c14919 (run E of
the datasheet, section 12.5), except the device stress and the start-up
figures, which come from `signoff sim` of the stress bench at ff_hot and
ff_cold_hv and of the start-up bench at the five corners on the final
circuit (run F), after the fixes of doc/failures.rst 6.6 and 6.7. The
trim rows are listed in section 12.5 of the datasheet.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| Sideband rejection, 10 MHz tone | >= 30 dB | 50.0 | 40.8 (ss_cold) | extracted core |
| Sideband rejection, worst of 20 seeds, 38.125 MHz | >= 26 dB | 39.1 | | extracted core |
| Carrier rejection, worst of 20 seeds, untrimmed | >= 30 dB | 37.9 | | extracted core |
| Conversion gain | >= 0 dB | 5.99 | 2.10 (ff_rhigh_hot_lv) | extracted core |
| LO-3fBB counter-intermodulation | <= -35 dBc | -54.6 | | extracted core |
| Supply current at 1.8 V | <= 30 mA | 25.7 | | extracted core |
| EVM, 64-QAM OFDM, worst of 20 seeds | <= -25 dB | -36.5 | -31.1 (ss_cold) | model |
| Bias start-up settling | <= 2 us | 0.98 | 1.20 (ss_cold) | schematic |
| Constant-gm loop gain peak | <= -1 dB | -4.97 | -4.64 (ff_hot) | schematic |
| Output noise at 40 MHz offset (stretch) | <= -135 dBm/Hz | -146.0 | -144.9 (ff_cold_hv) | schematic, .noise estimate |
| Sideband rejection, every corner (stretch) | >= 35 dB | 50.0 | 40.8 (ss_cold) | extracted core |
| Quadrature error at the limiter-2 outputs (project) | within 2.5 deg | -0.36 | -1.21 (ff_cold_hv) | extracted core |
| LO balance at the mixer ports (project) | within 0.1 dB | -0.013 | -0.283 (ff_hot), out of reach | extracted core |
| Driver drain swing over its half-tail (project) | <= 0.6 | 0.37 | 0.49 (ss_cold) | extracted core |
| Trim DAC LSB at the baseband input (project) | <= 0.10 mV | 0.045 | 0.057 (ff_hot) | schematic |
| Trim DAC range at the baseband input (project) | >= 4 mV | 5.71 | 4.59 (ss_cold) | schematic |
| Trim DAC step error, 20 seeds (project) | <= 0.5 LSB | 0.337 | | schematic |
| Largest voltage across a MOSFET or MIM (project) | <= 1.98 V | 1.80 | 1.977 (ff_cold_hv) | extracted core, run F |
| Trim logic bench failures | 0 | 0 of 556 cases and 10 reset tests | | RTL and gate netlist, before run E |
| Trim logic setup and hold slack, 40 MHz, 5 % derate | >= 0 ns | +5.63 (ss), +0.087 (ff) | | stock OpenROAD flow, before run E |
| Trimmed carrier rejection, worst part (project) | >= 60 dB | not finished before this landing | | trim bench, in signoff/pending |
| Trim decision error (project) | <= 1/4 LSB | several LSB (detector noise 88 uV rms against a 45 uV LSB) | | detector noise deck, in signoff/pending |

The drawn core passed DRC and LVS in the previous landing's CI, its network
outputs differ by 0.21 and 0.45 fF in the extraction, and its planted layout
fault was caught, as were the planted circuit faults (a bias start-up slip,
and the Q mixer's bias mirror drawn at half width against the EVM row). The
planted logic fault (the Q decision taken with the wrong sign) gave 490
failures of the logic bench in its runs before run E. CI runs all four
faults again; run E did not reach them. The crossings of the
specification's ranges, run outside CI by `make crossings`, are recorded in
`doc/crossings.rst` (before the trim; the trim blocks have not been run
there). The LO balance misses after three recorded attempts and stands out
of reach in `signoff/pending` with its best figure. The trim's rows, its
closed loop, its other corners and crossings, and the DAC's start-up time
are open there too, with their causes.

## Commands

The main job runs the whole path at typical and prints its figures:

    make path

The tests run pytest on the measurement code, then `signoff run` on each
configuration in `signoff/`, then print `signoff/pending`:

    make test

CI (`.ci/run`) installs what it uses, builds the gm/ID tables and the core's
GDS from source and runs `make test`. The crossing runs are a make target
outside CI:

    make crossings

## Tools

The project needs `signoff`, the sign-off command installed on the design
machines, and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF
OPEN` means that every failure is listed in `signoff/pending`. It also needs
ngspice, Magic, netgen and KLayout (for the drawn core's DRC, LVS and
extraction), Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME` (for the trim logic), the sky130A PDK under `$PDK_ROOT`,
and Python 3 with numpy, scipy, pytest and gdstk. The plots (`make plots`) also use matplotlib and
KLayout's Python module.

## Bench times

Each bench's time-out in `signoff/dapix.toml` is set from its slowest run
with other benches sharing the machine. ngspice's time grows with the number
of MOSFET instances in a run, and the trim DACs (56 instances each) make the
whole-circuit benches about three times slower than the up-converter alone;
the extracted core's fingers are merged per transistor (`dapix.fingers`),
which made the core's benches about 3.5 times faster. The times below were
measured on 2026-12-21, alone on the machine unless said.

| Bench | What it runs | Time |
|---|---|---|
| path | `dapix_idle`, 10 MHz tone, 40 ns settling and 100 ns record | 256 s of CPU at tt (76 s before the trim, 277 s before the merge) |
| mismatch | `dapix_idle`, 38.125 MHz tone, 20 seeds | about 2 to 5 min a seed with the machine loaded |
| model | 45 block runs, four at a time, then the model | 197 s of CPU at tt before the trim, about 9 min of wall time at tt with the trim and the machine loaded |
| core | lo_core with the bench LO, loaded by the mixers and the detector's load | 10 s |
| dac | one DAC on a mixer, 256 codes in one DC sweep | 5 s a run, 20 seeds at tt |
| logic | Icarus, 278 cases at RTL and on the gate netlist, 5 reset tests each | 52 to 89 s |
| flow | stock OpenROAD flow on two cores | 10.5 to 11 min of wall time, 17 min of CPU |
| trim | four leak runs of `dapix` (120 ns each), nine DC and noise runs, five searches, five tone runs of `dapix_idle` | about 35 min of CPU at tt, not timed whole before this landing |
| noise, startup, bias_loop | .noise, 10 us start-up, .ac | 1 to 3 s each |

The whole CI was not timed on this landing. A clean-clone run of 5c14919
(run E) passed pytest (143 tests) and took 3027 s for the spec check of
`signoff/dapix.toml`, about 50 minutes, well over the 30-minute aim. It
failed on the device stress at ff_hot (1.98002 V, doc/failures.rst 6.6) and
the start-up at ss_cold (6.7), both mended after it and rerun by `signoff
sim` (run F), and its logic and flow benches ran past their time-outs of 5
and 30 minutes on the loaded machine, which are now 20 and 90. Its trim
bench, then one 360 ns leak run a corner, was cut short, and the run was
stopped in the fault checks. The previous landing's CI took 30 min 0 s.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one block per file, hand-written SPICE |
| benches/ | ngspice decks of the benches and the gm/ID sweep, benches/model for the model's block decks |
| dapix/ | measurement code (coherent extraction, post scripts, device stress, crossing runs, gm/ID tables, plots) and the error and noise model with its bench |
| layout/ | gdstk script of the LO core and its plot |
| tests/ | pytest tests, tests/cases for inputs written here, tests/faults for planted faults |
| signoff/ | the locked limits, the configurations, the pending list, and signoff/crossings for the crossing runs |
| doc/ | datasheet, design review, failures, crossing record, attempts and plots |
