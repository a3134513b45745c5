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

An rppd termination and a cap_cmim couple the tap onto sixteen npn13G2 units
whose base-emitter junctions rectify the tone. The collector load is an rppd
resistor shunted by a diode-connected sg13_lv_pmos in weak inversion. The
resistor sets the responsivity at small signal, and the PMOS takes over the
rectified current above the binding range, so the top of the range compresses
logarithmically inside the swing. An identical replica with no RF sets the
zero and tracks temperature. A beta-multiplier bias feeds both, and a
two-op-amp instrumentation amplifier with a gain of 3 subtracts the two
collectors.

```
 RFIN ─ Rt ─┬─ Cc ─ Qdet x16 ─ COLD ──────────────────► A2 (1 + R4/R3) ─► OUT ─ 2 pF
            │                  ▲ RL ∥ PMOS, Ch              ▲ Vo1
            │        RB        │                            │
 PD ─► bias ┴─ IREF ─ Qmirror x4 ─ VBB                      │
        │            RB                                     │
        │   dummy Rt ─ Cc ─ Qrep x16 ─ COLR ──────────► A1 (1 + R2/R1) ◄─ VREF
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

RESULTS_TABLE

## 4 Set-up

Two commands set up and run everything on a fresh machine of this kind, from
the project's root.

| command | what it does |
|---------|--------------|
| `bash .ci/run` | installs the packages, then passes the tests: pytest on the measurement package and `signoff run` on each configuration in `signoff/` |
| `make` | the main job: the whole-circuit transfer at the typical corner, plotted to `doc/transfer_typ.png` |

`make` needs the Python environment that `.ci/run` builds (`build/venv`); put
its `bin` folder first on PATH.

The project needs the command `signoff`, installed on this machine, as its
sign-off tool. The last line of `signoff run` is the verdict. Only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failing item stands on the
pending list `signoff/pending`, which CI prints.

## 5 Files

| path | contents |
|------|----------|
| `netlist/` | one SPICE subcircuit a block: `core`, `pair`, `bias` (leaf cells), `opamp`, `inamp`, `labsqd` |
| `benches/` | ngspice decks, one a bench, around the whole detector |
| `measure/` | measurement package that the benches' post scripts call |
| `signoff/` | sign-off configuration, its locked limits and the pending list |
| `tests/` | pytest tests of the measurement package, with their cases and planted faults |
| `doc/` | plan review, design notes and design-check records |
