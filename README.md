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
| OUT  | out       | VREF plus offset at zero input, falling with power; VDD in power-down |
| VDD  | supply    | 1.08 to 1.32 V |
| VSS  | ground    | substrate and RF ground |

## 3 Results

Every figure below comes from one run of `bash .ci/run` on a clean clone of
commit 4e32470, which ran `signoff run signoff/labsqd.toml` and `signoff run
signoff/labsqd_layout.toml`. The core and the input pair were simulated as
their extracted layouts (capacitance only, with parallel MOS fingers merged),
and the bias and the rest of the amplifier as schematics. signoff labels such
a run "on the schematic", because the bias is not drawn. The commits after it
change the documents only. The table gives each locked row's figure at each
corner.

| row | limit | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|-----|-------|-----|----------|-----------|-----------|----------|
| main: responsivity from power-down release (V/W) | >= 4000 | 11034 | 6605 | 13002 | 17729 | 8271 |
| responsivity at -30 dBm, staircase (V/W) | >= 4000 | 11054 | 6654 | 13038 | 17737 | 8283 |
| NEP at 1 MHz, estimate from .noise (pW/rtHz) | <= 80 | 12.6 | 22.7 | 10.6 | 7.5 | 16.2 |
| least slope, -40 to -28 dBm (dB/dB) | >= 0.3 | 1.001 | 1.000 | 1.001 | 1.001 | 1.000 |
| greatest slope, -40 to -28 dBm (dB/dB) | <= 1.3 | 1.004 | 1.002 | 1.006 | 1.007 | 1.002 |
| least step, -40 to -28 dBm (uV) | >= 0 | 286 | 172 | 337 | 458 | 215 |
| least slope, -28 to -15 dBm (dB/dB) | >= 0.3 | 1.005 | 1.003 | 1.008 | 0.840 | 0.958 |
| greatest slope, -28 to -15 dBm (dB/dB) | <= 1.3 | 1.035 | 1.038 | 1.120 | 1.021 | 1.000 |
| least step, -28 to -15 dBm (uV) | >= 0 | 4568 | 2735 | 5410 | 7360 | 3394 |
| zero-input drift, -20 to 85 C (uW) | <= 1 | 0.088 | 0.034 | 0.034 | 0.041 | 0.190 |
| zero-input drift, worst of 20 mismatch samples at typ (uW) | <= 1 | 0.216 | | | | |
| least phase margin of A1 and A2 with 2 pF (deg) | >= 55 | 81.9 | 92.6 | 74.2 | 65.9 | 83.1 |
| bias start-up, worse of the two sequences (us) | <= 5 | 1.43 | 1.26 | 1.52 | 1.24 | 1.53 |
| supply power at zero input (mW) | <= 0.8 | 0.533 | | | | |
| model error against the transistors (dB) | <= 0.5 | not built | not built | | | |

That run ends SIGNOFF OPEN on the models configuration. Every binding row is
met at every corner but the model row, which is open with the model itself
on the pending list. The analog configuration of the drawn cells ends
SIGNOFF PASS: DRC has no error, LVS matches both cells, and the planted
layout fault is caught by LVS. The planted start-up fault is caught by row
`startup`. The whole run took 18 min 54 s of wall time on eight cores and
121.4 CPU-min of user plus system time, within the 180 CPU-min that CI may
spend on a two-core machine. An earlier run on commit 4ecb825, whose
circuits, benches and configurations are the same, gave the same figures in
133.3 CPU-min.

The project's own rows hold at every corner of the same run. The table
gives their figures.

| row | limit | figure |
|-----|-------|--------|
| `a1_rail`: first op-amp output below VDD, slow_cold at 1.32 V and VREF 0.88 V, worst of 20 samples (mV) | >= 50 | 71.4 |
| `release_error`: OUT after power-down release against the operating point of the carrier window, worst corner (uV) | <= 40 | 2.4 |
| `core_responsivity`: collector responsivity of the extracted core alone at -30 dBm, worst corner (V/W) | >= 1334 | 2456 |
| `pair_gate`: input capacitance of the extracted pair at 1 MHz, worst corner (fF) | <= 300 | 128.9 |

Of the stretch rows, the slope window from -45 to -28 dBm holds at every
corner (1.000 to 1.007 dB/dB), and the NEP at 10 kHz is 15.8 to 56.1
pW/rtHz against 150. From -28 to -10 dBm the least slope is 0.97 at
slow_hot and 0.91 at fast_hot, but -0.023 at typ, 0.024 at slow_cold and
0.002 at fast_cold, because OUT reaches its lower rail before -10 dBm there.
At typ the step from -11 to -10 dBm then goes the wrong way by 4.3 mV. Both
rows stay on the pending list, with three load attempts recorded in
`doc/design_notes.rst` section 7.

The design checks outside CI are recorded in `doc/design_checks.rst`: the
RF port, drift over 20 samples at every corner (worst 0.73 uW at fast_hot),
the output window over 20 samples at both cold corners, the noise
contributions, the crossed corners and the overload burst. The load trade,
the chain check and the CPU time of each bench are in
`doc/design_notes.rst`.

The figure below is the transfer at the typical corner on the extracted
core and pair, made by the main job (`make`) on commit 4ecb825.

![transfer at the typical corner](doc/transfer_typ.png)

The layouts of the core (120.2 um by 146.0 um) and of the input pair
(30.4 um by 5.5 um) are drawn by `make layout` and pictured in
`doc/core_layout.png` and `doc/pair_layout.png` by `layout/picture.py`.

## 4 Set-up

Two commands set up and run everything on a fresh machine of this kind, from
the project's root.

| command | what it does |
|---------|--------------|
| `bash .ci/run` | installs the packages, then passes the tests (`make test`): pytest on the measurement package, the layouts and their extraction, and `signoff run` on each configuration in `signoff/`; it ends by printing the pending list and its own CPU time |
| `make` | the main job: draws and extracts the core and the pair, runs both transfer staircases at the typical corner, and plots them to `doc/transfer_typ.png`; it took 8 min 30 s of wall time and 15 CPU-min on this machine, because the two staircases run side by side |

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
| `make drift-corners` | drift over 20 samples at the four corners that CI runs without samples |
| `make crossed` | each block's shortest benches at the crossed corners of `signoff/crossed/labsqd_crossed.toml` |
| `make a1-rail` | row `a1_rail` alone |
| `make port` | return loss and base drive at 61.5 GHz |
| `make overload` | the 0 dBm burst and the return to zero input |
| `make chain` | a square-law current injected at COLD, read through both staircases |
| `make noise-table` | `.noise` contributions by device group at typ and slow_hot |
| `make load-trade` | load conductance, hold pole, carrier steps and zero-input spread of the load |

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
