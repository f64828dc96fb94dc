# gossamer-charge

gossamer-charge is a Python 3.11 library of typed layout primitives for analog design on open PDKs, and a passive switched-capacitor delta-sigma modulator built from them. Each primitive turns one frozen parameter record into a SPICE subcircuit, a GDS layout and a LEF abstract. The first release targets SKY130 (sky130A). The behavioural model and the design study of the modulator exist, and its circuits are not built yet.

## Commands

Build every SKY130 view into build/ (the first run creates .venv and installs the package with its dependencies):

    make views

Run the tests and sign off every configuration:

    make check

`make check` runs pytest, then `signoff run` on each configuration in signoff/, and prints signoff/pending. CI runs `.ci/run`, which installs what it needs and calls these two commands.

## Required tools

The machine must provide the PDK under `$PDK_ROOT` (sky130A), Magic, Netgen, KLayout, ngspice and the `signoff` command. `signoff` is the project's sign-off: only a run whose last line reads `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed items that all stand in signoff/pending, which is the one list of what is not met yet.

## Primitives

| primitive | record | terminals | devices on sky130A |
|---|---|---|---|
| transmission-gate switch | `TransmissionGate` | A, B, EN, ENB, VDD, VSS | nfet_01v8 and pfet_01v8, or nfet_01v8_lvt and pfet_01v8_lvt |
| unit MIM capacitor | `MimCapacitor` | TOP, BOT | cap_mim_m3_1 |
| common-centroid capacitor array | `CapArray` of `CapGroup` | TOP_<group> for each group, each bottom net, the dummy net | cap_mim_m3_1 |
| guard ring | `GuardRing` | RING | p+ tap in the substrate or n+ tap in an n-well |

```python
from gossamer_charge.primitives import TransmissionGate, build

switch = TransmissionGate("tg_in", nmos_width=0.5, pmos_width=0.5, nmos_length=0.15,
                          pmos_length=0.35, fingers=4, flavour="lvt")
views = build(switch, "sky130A", out="build")
```

`build` checks the whole record against the kit's rules before it draws anything, so an invalid record raises `ParameterError` and leaves no file behind. An unknown kit raises `KitError`. Widths of the switch are per finger, and every finger is its own gate stripe. The body ties sit inside the cell, with VSS on a p+ tap below the nmos row and VDD on an n+ tap in the n-well above the pmos row. Every port is a labelled met1 rail (met4 for TOP and met3 for BOT on the capacitor).

The array places every group in whole columns, mirrored about the centre so that each group's centroid lies on the centre line, and single units (the sampling capacitors) in a centre column between dummies. A full ring of dummy units surrounds the array on its own net. Top plates leave each column on met5 and bottom plates on met2, all to buses of equal reach below the array, so each unit carries the same wiring. The guard ring marks the region it guards, and `make check-rings` checks from the GDS that every marked region is enclosed by a closed, contacted and labelled tap ring of the required width and spacing.

The swept cells are listed in spec/primitives_sky130.yaml and, by the same names, in signoff/primitives_sky130.toml. The ratio bench there (`python -m gossamer_charge.measure.ratio`) measures each group's extracted capacitance with ngspice at every corner and prints the largest deviation from the requested ratio.

## Behavioural model and design study

`gossamer_charge.modulator` holds a charge-based, cycle-accurate model of the four-stage charge-sharing-rotation loop, fully differential and starting from reset. Its values come from a `LoopValues` record (capacitors per side and stage, references, residuals, leakage, injected charge, noise), and one call runs many amplitudes, mismatch samples or parameter points at once. `gossamer_charge.measure.sndr` estimates SNDR from a coherent record.

```python
from gossamer_charge.modulator import LoopValues
from gossamer_charge.modulator.analysis import amplitude_sweep

values = LoopValues.nominal(gamma=100, beta=0.0175, zeta=0.5, thermal_noise=True, comparator_noise=90e-6)
print(amplitude_sweep([values]).peak_db)
```

The scripts in studies/ reproduce the paper's loop studies and size the design. Run them from the repository root after `make views`; each writes its table under doc/results. doc/design_study.md and doc/paper_reproduction.md summarise them, and spec/modulator_sky130.yaml holds the chosen operating point and design values.

## Layout of the repository

| path | contents |
|---|---|
| src/gossamer_charge/kits | layer map, rule values, devices and corners of each kit |
| src/gossamer_charge/layout | drawing on klayout.db and the LEF writer |
| src/gossamer_charge/primitives | one module per primitive |
| src/gossamer_charge/modulator | behavioural model, closed forms, the conventional loop and the specification records |
| src/gossamer_charge/measure | SNDR estimator, capacitor ratios, guard-ring check |
| spec | parameter sweeps and the modulator's operating point and design values |
| benches | ngspice testbenches run through `signoff sim` |
| studies | scripts of the design study and the paper's studies |
| signoff | sign-off configurations, the locked limits (copied from the shared lock, never edited) and pending |
| tests | pytest, with cases/ for inputs written here |
| doc | the design study, the paper reproduction, the project's own design review table, and results/ |
