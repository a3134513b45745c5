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

Every leaf is drawn and signed off. The table lists them. Each op-amp is the
input pair and a stage leaf of its own sizes, and the gain network is a leaf
of its own. The instrumentation amplifier and the top cell `labsqd` are
schematics that place the leaves.

| leaf | contents | matching |
|------|----------|----------|
| `core` | termination, coupling caps, 16 detector, 16 replica and 16 mirror npn13G2 units, base-feed resistors, loads, hold caps | units common-centroid by rows, load PMOS pair with dummies, RL pair interleaved |
| `pair` | NMOS input pair of one op-amp | common-centroid with dummies |
| `bias` | beta multiplier with its rsil resistor, cascode, start-up, power-down, IREF and NBIAS mirrors | 28 mirror units common-centroid, K devices around the unit device |
| `stage_a1`, `stage_a2` | load mirror, tail, class-AB output with its sink, coupling, Miller compensation, power-down of the first and second op-amp | load mirror common-centroid with dummies |
| `gain` | R1 to R4 in six rppd units and the two lead capacitors | units interleaved between dummies, R1 and R4 about one centre |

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
clean clone of commit 3f92966 with an empty HOME. It ran `signoff run
signoff/labsqd.toml` and `signoff run signoff/labsqd_layout.toml` with every
leaf drawn and simulated from its merged extraction.

The models configuration ended SIGNOFF OPEN. Every locked binding row is met
at every corner, the model's agreement included (0.021 dB at typ and
0.031 dB at slow_hot against 0.5 dB). Both planted faults, now planted in
the drawing as well as the schematic, are caught: the disabled start-up by
row `startup` and the swapped gain resistors by own row `model_responsivity`.
Two own rows of the amplifier are not met and stand on the pending list
with their recorded attempts: `opamp_gain` at every corner and `supply_zero`
at slow_hot and fast_hot. The analog configuration of the drawn leaves ended
SIGNOFF PASS. DRC has no error, LVS matches all six leaves, each leaf meets
its own row, and both planted layout faults are caught by LVS.

The table gives the project's own rows in that run, at their worst corner.

| row | limit | figure | corner |
|-----|-------|--------|--------|
| `a1_rail`: first op-amp output below VDD at 1.32 V and VREF 0.88 V, worst of 20 samples (mV) | >= 50 | 74.4 | slow_cold |
| `release_error`: OUT after power-down release against the operating point of the carrier window (uV) | <= 40 | 4.08 | slow_hot |
| `supply_zero`: zero-input OUT from 1.08 to 1.32 V, referred to the input (uW) | <= 0.25 | 0.460, not met (0.343 at fast_hot, 0.224 at typ) | slow_hot |
| `step_settle`: settling to 1% after a step from zero input to -15 dBm (ns) | <= 60 | 51.25 | slow_hot |
| `step_overshoot`: overshoot after the same step (%) | <= 2 | 0.069 | slow_hot |
| `pd_supply`: supply current in power-down (uA) | <= 1 | 0.619 | fast_hot |
| `opamp_gain`: lesser open-loop gain at DC of the two op-amps (dB) | >= 70 | 43.3, not met (at most 59.2 elsewhere) | fast_hot |
| `hold_pole`: pole of the detector collector at zero input (MHz) | >= 10 | 53.4 | slow_hot |
| `model_responsivity`: responsivity of the model at -30 dBm (V/W) | >= 4000 | 6485 | slow_hot |
| `core_responsivity`: collector responsivity of the extracted core alone at -30 dBm (V/W) | >= 1334 | 2456 | fast_hot |
| `pair_gate`: input capacitance of the extracted pair at 1 MHz (fF) | <= 300 | 128.9 | fast_hot |
| `stage_a1_crossover`: unity-gain frequency of the extracted first stage into 2 pF (MHz) | 49 to 77 | 54.85 to 62.24 | every corner |
| `stage_a2_crossover`: unity-gain frequency of the extracted second stage into 2 pF (MHz) | 86 to 133 | 95.53 to 109.5 | every corner |
| `bias_iref`: IREF of the extracted bias alone (uA) | 40.0 to 62.4 | 41.67 to 58.35 | every corner |
| `gain_match`: ratio error of the extracted gain network over 20 samples, 3 sigma (%) | -1.8 to 1.8 | -0.92 to +0.73 about the mean | typ |

A clean-clone run of commit a39969f, with the same benches and nothing else
on the machine for most of it, took 175.8 CPU-min of user plus system time
on a host whose reference run (`signoff sim signoff/labsqd.toml startup
--corner typ` on a clone of commit fcb9fbb) takes 15.2 CPU-s, about 173
CPU-min on the slower host of 15 CPU-s. The CPU records, the run of commit
3f92966 that shared its machine, and the check of the staircases against
the 32-point reference are in `doc/design_notes.rst` sections 6.17 to 6.23.

### 3.2 Main job

The main job, `make`, runs both transfer staircases at the typical corner
and plots them. The figure below is its plot on commit 9e8aaa2, before the
bias and the amplifier were drawn. Its title names that commit, and `make
doc-transfer` copies the last main job's plot into `doc/`.

![transfer at the typical corner](doc/transfer_typ.png)

### 3.3 Design checks

The design checks outside CI are recorded in `doc/design_checks.rst` and
`doc/design_notes.rst`: the RF port, drift over 20 samples, the output
window over 20 samples at both cold corners, the noise contributions, the
crossed corners, the overload burst, the model curves, the load trade and
the chain check. They were run on the extracted core and pair with the
schematic bias and amplifier, and have not been run again with every leaf
drawn. The drift split of `make drift-split` shows that the zero-input
drift of the nominal design is the op-amps' systematic input error
(`doc/design_notes.rst` section 4.4).

## 4 Set-up

Two commands set up and run everything on a fresh machine of this kind, from
the project's root.

| command | what it does |
|---------|--------------|
| `bash .ci/run` | installs the packages, then passes the tests (`make test`): pytest on the measurement package, the layouts and their extraction, and `signoff run` on each configuration in `signoff/`; it ends by printing the pending list and its own CPU time |
| `make` | the main job: checks the kit under `PDK_ROOT`, draws and extracts every leaf, runs both transfer staircases side by side at the typical corner with a line at the start and end of the run, and plots them to `build/transfer_typ.png` |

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
| `make drift-split` | the zero-input output at -20, 27 and 85 C parted into the core's and the op-amps' shares, at every corner |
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
| `make doc-layout` | `doc/CELL_layout.png` of every drawn leaf, with a scale bar, the cell's size and its port names |
| `make datasheet` | `doc/datasheet_*.png`, from the runs of `make curves` |

## 5 Files

The project is laid out as the table shows.

| path | contents |
|------|----------|
| `netlist/` | one SPICE subcircuit a block: the leaves `core`, `pair`, `bias`, `stage_a1`, `stage_a2` and `gain`, and the parents `inamp` and `labsqd` |
| `layout/` | Magic Tcl scripts of the drawn leaves (`stage.tcl` draws both stages), the EXTBlock step, the merge of the extraction, the layout pictures and the decks of the leaves' own rows |
| `benches/` | ngspice decks, one a bench, around the whole detector |
| `measure/` | measurement package that the benches' post scripts call, and the datasheet plots |
| `model/` | real-number SystemVerilog model, its Verilator bench, the block decks and fits of the model bench |
| `signoff/` | models configuration `labsqd.toml`, analog configuration `labsqd_layout.toml` of the drawn cells, their locked limits, the pending list, and `crossed/` with the crossed corners of the design checks |
| `tests/` | pytest tests of the measurement package and the model, with their cases and planted faults |
| `doc/` | datasheet, plan review, design notes, design-check records and plots |
