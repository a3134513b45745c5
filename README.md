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

All figures below come from the schematic, with the estimated wire loads of
the top cell, in one run of `bash .ci/run` (`signoff run
signoff/labsqd.toml`) on commit a5d1397. The commits since then change
comments, the order of the benches, the set-up of the Python environment and
the documents only. The table gives each row's figure at each corner. No
layout is drawn yet, so no figure comes from an extracted netlist or from the
model.

| row | limit | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|-----|-------|-----|----------|-----------|-----------|----------|
| main: responsivity from power-down release (V/W) | >= 4000 | 10844 | 6333 | 12607 | 17621 | 8635 |
| responsivity at -30 dBm, staircase (V/W) | >= 4000 | 10885 | 6498 | 12717 | 17629 | 8646 |
| NEP at 1 MHz, estimate from .noise (pW/rtHz) | <= 80 | 24.7 | 40.7 | 22.0 | 16.1 | 28.7 |
| least slope, -40 to -28 dBm (dB/dB) | >= 0.3 | 0.93 | 0.83 | 0.90 | 0.98 | 0.96 |
| greatest slope, -40 to -28 dBm (dB/dB) | <= 1.3 | 1.07 | 1.19 | 1.11 | 1.03 | 1.04 |
| least step, -40 to -28 dBm (uV) | >= 0 | 276 | 161 | 320 | 452 | 222 |
| least slope, -28 to -15 dBm (dB/dB) | >= 0.3 | 1.01 | 1.00 | 1.01 | 0.97 | 1.00 |
| greatest slope, -28 to -15 dBm (dB/dB) | <= 1.3 | 1.06 | 1.05 | 1.11 | 1.04 | 1.02 |
| least step, -28 to -15 dBm (uV) | >= 0 | 4430 | 2569 | 5146 | 7283 | 3526 |
| zero-input drift, -20 to 85 C (uW) | <= 1 | 0.093 | 0.027 | 0.027 | 0.045 | 0.175 |
| zero-input drift, worst of 20 mismatch samples at typ (uW) | <= 1 | 0.207 | | | | |
| least phase margin of A1 and A2 with 2 pF (deg) | >= 55 | 82.9 | 94.0 | 66.0 | 74.7 | 82.1 |
| bias start-up, worse of the two sequences (us) | <= 5 | 1.44 | 1.27 | 1.53 | 1.24 | 1.52 |
| supply power at zero input (mW) | <= 0.8 | 0.533 | | | | |
| model error against the transistors (dB) | <= 0.5 | not built | not built | | | |

That run ends SIGNOFF OPEN. Every binding row is met on the schematic but
the model row, which is open with the model itself on the pending list. The
whole run took 79 min on eight cores.

Of the stretch rows, the slope window from -45 to -28 dBm holds at every
corner (0.83 to 1.19 dB/dB). From -28 to -10 dBm the least slope is 0.11 at
typ, 0.035 at slow_cold, 0.0007 at fast_cold and 0.58 at fast_hot, because
OUT reaches its lower rail below -10 dBm there, so that row is unmet. The
NEP at 10 kHz is 21 to 68 pW/rtHz against 150.

In the function bench OUT is pulled to VDD within 1 mV in power-down. The
supply current in power-down is 5.7 to 16.6 uA over the corners, nearly all
of it through the gain network between OUT and VREF. That figure is
`pd_supply_ua` of the startup bench, taken over the 100 ns before the release,
which the post script computed afterwards from the same run's records. After a
0 dBm burst OUT has not returned within 10% of the -30 dBm change 100 ns
later at typ and at the slow corners. It is then 1.8 mV off at typ and 13 mV
off at slow_hot, because the rectifier saturates in overload.

The project's own row `a1_rail` holds the first op-amp output at least 50 mV
below VDD at slow_cold, 1.32 V and VREF 0.88 V over 20 mismatch samples. The
worst sample is 69.3 mV.

The figure below is the transfer at the typical corner from the same run
(`python3 -m measure.plot build/signoff doc/transfer_typ.png`).

![transfer at the typical corner](doc/transfer_typ.png)

## 4 Set-up

Two commands set up and run everything on a fresh machine of this kind, from
the project's root.

| command | what it does |
|---------|--------------|
| `bash .ci/run` | installs the packages, then passes the tests (`make test`): pytest on the measurement package and `signoff run` on each configuration in `signoff/` |
| `make` | the main job: the whole-circuit transfer at the typical corner, plotted to `doc/transfer_typ.png` |

Both build the Python environment in `build/venv` from `requirements.txt`
when it is missing.

The project needs the command `signoff`, installed on this machine, as its
sign-off tool. The last line of `signoff run` is the verdict. Only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failing item stands on the
pending list `signoff/pending`, which CI prints.

## 5 Files

The project is laid out as the table shows.

| path | contents |
|------|----------|
| `netlist/` | one SPICE subcircuit a block: `core`, `pair`, `bias` (leaf cells), `opamp`, `inamp`, `labsqd` |
| `layout/` | Magic Tcl scripts of the drawn cells `core` and `pair`, the EXTBlock step, the finger merge of the extraction, the layout pictures and the decks of the drawn cells' own rows |
| `benches/` | ngspice decks, one a bench, around the whole detector |
| `measure/` | measurement package that the benches' post scripts call |
| `signoff/` | models configuration `labsqd.toml`, analog configuration `labsqd_layout.toml` of the drawn cells, their locked limits, the pending list, and `crossed/` with the crossed corners of the design checks |
| `tests/` | pytest tests of the measurement package, with their cases and planted faults |
| `doc/` | plan review, design notes, design-check records and plots |
