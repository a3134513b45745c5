<!-- ---------------------------------------------------------------------- -->
<!-- README.md                                                               -->
<!-- labsqd 61.5 GHz LO power detector IP                                     -->
<!-- ---------------------------------------------------------------------- -->

# labsqd

## 1 Description

labsqd is a 61.5 GHz local-oscillator power detector for IHP SG13G2. It sits
on the coupler tap of an LO line and reports the LO level as a DC voltage
about a reference, into the 2 pF sampling input of the next stage. The output
falls as the input power rises.

An rppd termination Rt shunts RFIN to VSS, and a cap_cmim Cc couples the tap
onto the shared base net of sixteen npn13G2 units, whose base-emitter
junctions rectify the tone. The base net is biased from the diode-connected
mirror through a base-feed resistor RB. The collector load is an rppd
resistor RL shunted by a diode-connected sg13_lv_pmos in weak inversion, and
a cap_cmim Ch holds the rectified level.

The resistor sets the responsivity and holds the whole binding range from
-40 to -15 dBm on the square law. The PMOS (12.5 um by 0.5 um, conductance
ratio g of 0.097 at fast_hot) carries at most 5.5% of the load current at
-15 dBm and 5 to 36% at -10 dBm, so the output compresses above the binding
range. At 1.08 V and -20 C the collector reaches the 0.60 V floor of the
amplifier's input pair near -12 dBm, and the range ends there. An identical
replica with no RF sets the zero and tracks temperature. A beta-multiplier
bias feeds both, and a two-op-amp instrumentation amplifier with a gain of 3
subtracts the two collectors.

```
        Cc       BASED
 RFIN ──┬──┤├─────┬──── Qdet x16 ─── COLD ──────────────► A2 (1 + R4/R3) ──► OUT ── 2 pF
        Rt        RB                 RL ∥ PMOS, Ch               ▲ Vo1
        ┴         │                                              │
 PD ──► bias ─── IREF ── Qmirror x16 (diode), CBB                │
         │        │                                              │
         │        RB     BASER                                   │
         │  ┌─┤├──┴──── Qrep x16 ─── COLR ──────────────► A1 (1 + R2/R1) ◄── VREF
         │  Rt  Cc                   RL ∥ PMOS, Ch
         │  ┴   (dummy port)
         └─ NBIAS ─► A1, A2
```

## 2 Ports

The top cell `labsqd` has six ports.

| port | direction | function |
|------|-----------|----------|
| RFIN | in        | 61.5 GHz tone from the coupler tap, terminated on chip in rppd |
| VREF | in        | output reference, 0.89 V +/- 10 mV |
| PD   | in        | power-down, active high, CMOS level to VDD |
| OUT  | out       | VREF plus offset at zero input, falling with power; in power-down pulled near VSS at first, then left to the gain network, which leads it back toward VREF |
| VDD  | supply    | 1.08 to 1.32 V |
| VSS  | ground    | substrate and RF ground |

## 3 Results

### 3.1 Sign-off run

This section gives the figures of the last whole CI run, `bash .ci/run` on a
clean clone of commit 230ae3f with an empty HOME. It ran `signoff run
signoff/labsqd.toml` and `signoff run signoff/labsqd_layout.toml` on the
extracted core and pair, the schematic bias and the revised amplifier.

The models configuration ended SIGNOFF OPEN. Every locked binding row is met
at every corner, the model's agreement included (0.023 dB at typ and
0.024 dB at slow_hot against 0.5 dB). The planted start-up fault is caught
by row `startup`, and the planted gain-resistor fault by own row
`model_responsivity` at slow_hot. Two own rows of the revised amplifier are
not met and stand on the pending list: `opamp_gain` at every corner and
`supply_zero` at slow_hot and fast_hot. signoff also noted that the
operating points of benches `function` and `startup` converged only by
ngspice's transient fallback. The analog configuration of the drawn cells
ended SIGNOFF PASS: DRC has no error, LVS matches both cells, and the
planted layout fault is caught by LVS.

The table gives the project's own rows in that run, at their worst corner.

| row | limit | figure | corner |
|-----|-------|--------|--------|
| `a1_rail`: first op-amp output below VDD at 1.32 V and VREF 0.88 V, worst of 20 samples (mV) | >= 50 | 77.6 | slow_cold |
| `release_error`: OUT after power-down release against the operating point of the carrier window (uV) | <= 40 | 1.19 | slow_cold |
| `supply_zero`: zero-input OUT from 1.08 to 1.32 V, referred to the input (uW) | <= 0.25 | 0.455, not met (0.341 at fast_hot, 0.223 at typ) | slow_hot |
| `step_settle`: settling to 1% after a step from zero input to -15 dBm (ns) | <= 60 | 45.75 | slow_hot |
| `step_overshoot`: overshoot after the same step (%) | <= 2 | 1.68 | fast_hot |
| `pd_supply`: supply current in power-down (uA) | <= 1 | 0.621 | fast_hot |
| `opamp_gain`: lesser open-loop gain at DC of the two op-amps (dB) | >= 70 | 43.3, not met (55.8 to 59.2 elsewhere) | fast_hot |
| `hold_pole`: pole of the detector collector at zero input (MHz) | >= 10 | 53.1 | slow_hot |
| `model_responsivity`: responsivity of the model at -30 dBm (V/W) | >= 4000 | 6528 | slow_hot |
| `core_responsivity`: collector responsivity of the extracted core alone at -30 dBm (V/W) | >= 1334 | 2456 | fast_hot |
| `pair_gate`: input capacitance of the extracted pair at 1 MHz (fF) | <= 300 | 128.9 | fast_hot |

The run took 42 min of wall time on eight cores and 220.2 CPU-min of user
plus system time, printed by `.ci/run`. The host reference, `signoff sim
signoff/labsqd.toml startup --corner typ` on a clone of commit fcb9fbb,
took 16.5 CPU-s on the same idle machine, against 15 CPU-s on the slower
host of earlier runs. Scaled by that ratio, the run takes about 200 CPU-min
on the slower host, against a budget of 150 and the 325.8 CPU-min of commit
fcb9fbb. A second clean-clone run of commit f722b76, which changes only
comments, the documents and the model's output in power-down, gave the same
figure for every row in 38 min 37 s and 201.3 CPU-min, with reference runs
of 15.5 and 14.3 CPU-s just after it, again about 200 CPU-min on the slower
host. The miss stands on the pending list as `ci_cpu_budget`, with each
bench's time in `doc/design_notes.rst` section 6.16.

### 3.2 Main job

The main job, `make`, runs both transfer staircases at the typical corner on
the extracted core and pair and plots them. The figure below is its plot on
commit 9e8aaa2, which carries the revised amplifier. Its title names that
commit, and `make doc-transfer` copies the last main job's plot into `doc/`.

![transfer at the typical corner](doc/transfer_typ.png)

CPU time on this machine varies with the load of other runs, so each timing
of the main job is given with the host reference beside it. The reference is
`signoff sim signoff/labsqd.toml startup --corner typ` on a clone of commit
fcb9fbb, which takes 0.25 CPU-min (15 CPU-s) on the slower host of the CI
runs. The table gives wall time and user plus system time from
`/usr/bin/time` around `make JOBS=2`, with the Python environment already
built, and the CPU time scaled to the slower host by the reference.

| commit | amplifier | host | wall time | CPU time | reference | CPU time on the slower host |
|--------|-----------|------|-----------|----------|-----------|-----------------------------|
| fcb9fbb | first | slower host | 20 min 21 s | 34 CPU-min | 15 CPU-s | 34 CPU-min |
| 73b93f6 | first | this machine | 21 min 50 s | 37.9 CPU-min | 20.2 to 21.4 CPU-s | 27 to 28 CPU-min |
| 9e8aaa2 | revised | this machine | 21 min 13 s | 37.0 CPU-min | 16.9 to 22.7 CPU-s | 24 to 33 CPU-min |

The references of the last two rows were run within minutes of each main
job. The main job prints a line at the start and the end of its
staircase run, and the two staircases take most of its time.

### 3.3 Design checks

The design checks outside CI are recorded in `doc/design_checks.rst`: the
RF port, drift over 20 samples at every corner (worst 0.73 uW at fast_hot),
the output window over 20 samples at both cold corners, the noise
contributions, the crossed corners, the overload burst and the model curves.
The load trade, the chain check, the model's fits and the CPU time of each
bench are in `doc/design_notes.rst`.

Three checks were run again on the extracted core and pair with the revised
amplifier. Drift over 20 samples at slow_cold with VDD at 1.32 V reaches
0.535 uW at worst. The output window over 20 samples at fast_cold and
slow_cold keeps every limit, with COLD at -15 dBm at least 0.655 V against
the 0.60 V floor of the input pair. At the crossed corners every block works
and every row limit holds but the 70 dB of op-amp gain, which the locked
corners miss too, and COLD at -15 dBm comes within 42 mV of that floor at
ss, bcs and -20 C. The other drift corners of `make drift-corners` have not
run on the revised amplifier.

## 4 Set-up

Two commands set up and run everything on a fresh machine of this kind, from
the project's root.

| command | what it does |
|---------|--------------|
| `bash .ci/run` | installs the packages, then passes the tests (`make test`): pytest on the measurement package, the layouts and their extraction, and `signoff run` on each configuration in `signoff/`; it ends by printing the pending list and its own CPU time |
| `make` | the main job: checks the kit under `PDK_ROOT`, draws and extracts the core and the pair, runs both transfer staircases side by side at the typical corner with a line at the start and end of the run, and plots them to `build/transfer_typ.png`; on commit 9e8aaa2 it took 21 min 13 s of wall time and 37.0 CPU-min with `JOBS=2`, about 24 to 33 CPU-min on the slower host (section 3.2) |

Both build the Python environment in `build/venv` from `requirements.txt`
when it is missing, and every make target that runs a bench does the same.
The runs are written under `build/`.

The project needs the command `signoff`, installed on this machine, as its
sign-off tool. The last line of `signoff run` is the verdict. Only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failing item stands on the
pending list `signoff/pending`, which CI prints. The layout also needs Magic,
Netgen and KLayout with its Python module in `$PYTHON_EXE`, and the model
needs Verilator 5.046 with a C++ compiler. The machine holds them, and
`.ci/run` checks them.

The design checks are make targets. The table lists them.

| target | what it runs |
|--------|--------------|
| `make curves` | the model fitted at the five corners, each at -20, 27 and 85 C, with the transfer from -50 to 0 dBm and the noise density |
| `make datasheet` | the datasheet plots `doc/datasheet_*.png` and the corner table, from the runs of `make curves` |
| `make window` | output window over 20 samples at both cold corners and both VREF ends |
| `make drift-corners` | drift over 20 samples at the four corners that CI runs without samples, after `make drift-high-supply` |
| `make drift-high-supply` | drift over 20 samples at slow_cold with VDD at 1.32 V, where the first op-amp sits highest |
| `make supply-spread` | the zero-input shift over the supply range over 20 samples at typ |
| `make crossed` | each block's shortest benches at the crossed corners of `signoff/crossed/labsqd_crossed.toml` |
| `make a1-rail` | row `a1_rail` alone |
| `make port` | return loss and base drive at 61.5 GHz |
| `make overload` | the 0 dBm burst and the return to zero input |
| `make chain` | a square-law current injected at COLD, read through both staircases |
| `make noise-table` | `.noise` contributions by device group at typ and slow_hot |
| `make load-trade` | load conductance, hold pole, carrier steps and zero-input spread of the load |

Each design-check target prints the start, the end and the elapsed seconds of
every bench it runs, and fails when any bench fails. `JOBS=N` sets the cores
that each bench may use (all by default), and `SAMPLES=N` the mismatch
samples of the window, drift and supply targets (20 by default). A target that reads the kit stops
with a message that names `PDK_ROOT` and the path it looked for, before it
deletes anything under `build/`.

The plots in `doc/` are made by the targets in the table, and each names the
commit of its run in its title or footer.

| target | plots |
|--------|-------|
| `make doc-transfer` | `doc/transfer_typ.png`, copied from the last run of `make` |
| `make doc-layout` | `doc/core_layout.png` and `doc/pair_layout.png`, with a scale bar, the cell's size and its port names |
| `make datasheet` | `doc/datasheet_*.png`, from the runs of `make curves` |

## 5 Files

The project is laid out as the table shows.

| path | contents |
|------|----------|
| `netlist/` | one SPICE subcircuit a block: `core`, `pair`, `bias` (leaf cells), `opamp`, `inamp`, `labsqd` |
| `layout/` | Magic Tcl scripts of the drawn cells `core` and `pair`, the EXTBlock step, the finger merge of the extraction, the layout pictures and the decks of the drawn cells' own rows |
| `benches/` | ngspice decks, one a bench, around the whole detector |
| `measure/` | measurement package that the benches' post scripts call, and the datasheet plots |
| `model/` | real-number SystemVerilog model, its Verilator bench, the block decks and fits of the model bench |
| `signoff/` | models configuration `labsqd.toml`, analog configuration `labsqd_layout.toml` of the drawn cells, their locked limits, the pending list, and `crossed/` with the crossed corners of the design checks |
| `tests/` | pytest tests of the measurement package and the model, with their cases and planted faults |
| `doc/` | datasheet, plan review, design notes, design-check records and plots |
