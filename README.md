# gossamer-charge

gossamer-charge is a Python 3.11 library of typed layout primitives for analog design on open PDKs, and a passive switched-capacitor delta-sigma modulator built from them. Each primitive turns one frozen parameter record into a SPICE subcircuit, a GDS layout and a LEF abstract. The first release targets SKY130 (sky130A). The behavioural model, the design study, and the modulator's comparator, clock generator with the switch control, and sampling stage, feedback and reset cells exist. The modulator's top cell is not built yet.

## Getting started

From a fresh clone, with the tools listed under Required tools on the machine, set up the environment, build every SKY130 view into build/ and run the tests and sign-off:

    make setup
    make views
    make check

`make setup` creates .venv and installs the package with its dependencies into it, and `make views` runs it first when .venv is missing. The package lives only in .venv, so run the examples below and the scripts in studies/ with `.venv/bin/python` from the repository root, or activate the environment first:

    source .venv/bin/activate

`make check` builds the views, runs pytest, checks the guard ring of every layout that marks one (`make check-rings`), runs `signoff run` on each configuration in signoff/, and prints signoff/pending. On a fresh clone of commit fe602fe, with an empty HOME, the whole of `.ci/run` took 763 s and 58.1 CPU-minutes (user plus system, from `/usr/bin/time`) on this 8-core machine. Most of it goes into the switch control's testbench (about 300 CPU-s per corner), the comparator's threshold command and transient noise bench, the clock bench of clock_generator_long, and the stage testbench (about 50 CPU-s per corner, run once more at every corner for the sampling_switch_quarter fault). The results page "CPU time of the bench runs" gives each bench's time at each corner on commit c17dd1a, before the switch control (`python studies/bench_cpu.py`), and the pages "Switch control on the extracted layout" and "Sampling stage settling and injection" give those of the control and stage benches. CI runs `.ci/run`, which installs what it needs and calls `make setup`, `make views` and `make check`.

## Required tools

The machine must provide the PDK under `$PDK_ROOT` (sky130A), Magic, Netgen, KLayout, ngspice, OpenROAD (`openroad`) and the `signoff` command. Without `openroad`, `make views` stops with a message and writes no clock generator layout. `signoff` is the project's sign-off: only a run whose last line reads `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed items that all stand in signoff/pending, which is the one list of what is not met yet.

## Primitives

| primitive | record | terminals | devices on sky130A |
|---|---|---|---|
| transmission-gate switch | `TransmissionGate` | A, B, EN, ENB, VDD, VSS | nfet_01v8 and pfet_01v8, or nfet_01v8_lvt and pfet_01v8_lvt |
| unit MIM capacitor | `MimCapacitor` | TOP, BOT | cap_mim_m3_1 |
| common-centroid capacitor array | `CapArray` of `CapGroup` | TOP_<group> for each group, each bottom net, the dummy net | cap_mim_m3_1 |
| guard ring | `GuardRing` | RING | p+ tap in the substrate or n+ tap in an n-well |
| MOS transistor | `Transistor` | D, G, S, B | nfet_01v8, pfet_01v8, nfet_01v8_lvt or pfet_01v8_lvt |
| differential pair | `DifferentialPair` | INP, INN, OUTP, OUTN, TAIL, BULK | any one of the four |
| current mirror | `CurrentMirror` | IN, OUT0, OUT1 and so on, RAIL | any one of the four |

```python
from gossamer_charge.primitives import TransmissionGate, build

switch = TransmissionGate("tg_in", nmos_width=0.5, pmos_width=0.5, nmos_length=0.15,
                          pmos_length=0.35, fingers=4, flavour="lvt")
views = build(switch, "sky130A", out="build")
```

`build` checks the whole record against the kit's rules before it draws anything, so an invalid record raises `ParameterError` and leaves no file behind. An unknown kit raises `KitError`. Widths of the switch are per finger, and every finger is its own gate stripe. The body ties sit inside the cell, with VSS on a p+ tap below the nmos row and VDD on an n+ tap in the n-well above the pmos row. Every port is a labelled met1 rail (met4 for TOP and met3 for BOT on the capacitor).

The array places every group in whole columns, mirrored about the centre so that each group's centroid lies on the centre line, and single units (the sampling capacitors) in a centre column between dummies. A full ring of dummy units surrounds the array on its own net. Top plates leave each column on met5 and bottom plates on met2, all to buses of equal reach below the array, so each unit carries the same wiring. A unit is 4 um to 30 um on a side, its width a multiple of 0.02 um and its length a multiple of 0.01 um, because the drawing places shapes at a quarter of the width and half the length. Three or four single units need a unit width of at least 4.38 um, where their two met5 tracks fit side by side. `build` refuses any other record and names the cell and the field. The guard ring marks the region it guards, and `make check-rings` checks from the GDS that every marked region is enclosed by a closed, contacted and labelled tap ring of the required width and spacing.

The transistor, the differential pair and the current mirror are each one row of gate fingers. The body tap lies below the row, the gate bar between tap and row, and the met1 rails above it, where the pair also has its INN bar, contacted at both ends and strapped on met1. Every source or drain column reaches its own rail through one mcon, except the mirror's IN columns, which run down into the gate bar. Widths are per finger. The pair places its gates ABBA, ABBAABBA and so on, so both devices share one centroid, which needs an even number of fingers per side. Device A is gated by INP and drains to OUTN, and device B is gated by INN and drains to OUTP. A dummy gate at each end of the row shares A's outer drain and has its gate and far side on BULK, so it is an off device, and the schematic lists it too. The mirror's reference is diode-connected on IN, each output has a whole multiple of the reference's fingers, and the body is tied to RAIL. Its end dummies have every terminal on RAIL and are left out of the schematic, because LVS drops shorted devices.

A pair or a mirror with `guard: true` is enclosed in a tap ring 0.5 um wide, 0.6 um outside the row's extent, and marked as guarded, so `make check-rings` checks it. The spacing keeps the ring's implant 0.38 um (nsdm.1, psdm.1) clear of the body tap's. The ring is on the cell's body net: BULK for the pair and RAIL for the mirror. An nmos cell gets a p+ ring, which joins the substrate that is the nmos body. A pmos cell gets an n+ ring, whose n-well is joined to the row's own well, so the ring is on BULK even when the pair's BULK is its own port. The schematic is the same with or without the ring. To ring another drawing, call `guard_ring.enclose(canvas, kit, kind, net, spacing, width)`, which draws the same ring as `GuardRing` around the canvas's extent.

To place one of these cells in your own layout, build it and use `views.canvas`. Its `cell` is a `klayout.db.Cell` with the lower left corner of its rectangular extent at the origin, which you can copy or instantiate into another layout. Its `pins` hold one met1 box for each port, in the cell's own um, and a guarded cell has a second box for its body net on the ring. The guard marker is no kit layer, so `assembly.place` leaves it behind.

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

## Comparator

The comparator's schematic is written by hand in cells/comparator.spice: a two-stage preamplifier whose outputs are shorted from each CLK2 half until the latch has reset in the next CLK1 half, a StrongARM latch with a pmos input pair, an inverter on each latch output and an SR latch. doc/results/comparator_design.md describes it. `make views` draws its layout from that netlist with `python -m gossamer_charge.blocks.comparator_layout`. The fingers of each device become one transistor cell, a pair named STEMp and STEMn with dummies STEMd becomes a differential pair, and a diode with the devices on its gate becomes a current mirror. Each subcircuit of the top cell gives an nmos row and a pmos row, and each device is placed opposite its mirror image (the device on the mirrored nets, such as FIRSTP and FIRSTN or Y and YB) about a vertical axis. Pins reach met3 tracks in the channels through met2 stubs, nets that span channels run on met4 trunks placed as mirror images, and a grounded met3 shield separates the preamplifier's tracks from the clock and latch tracks wherever a channel holds both. A p+ guard ring on VSS encloses the block, and the ports are labelled on their met4 trunks.

signoff/modulator_sky130.toml signs the comparator off. Its rows comparator_decision, comparator_memory, comparator_noise, comparator_supply, comparator_trnoise, comparator_kickback, comparator_clk1_load and comparator_clk2_load run on the extracted layout at every corner. The last two bound the charge that one CLK1 or CLK2 edge delivers into the comparator, divided by VDD, because the clock testbench loads CLK1 and CLK2 with that much for the comparator. The decision time and the memory come from `.venv/bin/python -m gossamer_charge.measure.comparator`, which searches the flip threshold to 2 uV by bisection over ngspice transients, after a settled start and after periods at +-1 mV and +-10 mV, and times four alternating decisions 1 mV either side of the threshold. A decision that does not happen, or ends on the wrong side, voids its run. Every deck of the command drives CLK1 and CLK2 through a copy of the clock generator's output stage (the kit's inv_1, nand2_1, inv_2 and buf_2, with the switch gate loads of the clock testbench), and holds CLK1 high for 44 ns, the generator's shortest at ss_cold, because the comparator decides 4 % to 7 % later on those edges than on ideal 0.1 ns ones. Y and YB carry 27 fF each, the switch control's decode inputs (bounded by the control_decision_load row at 17 fF) and 10 fF of wiring, because the comparator decides about 9 % later on that load than on the wiring alone. `--clocks ideal` gives the ideal edges instead, for comparison. In CI the command searches only after +-1 mV, as the configuration's `histories` entry says, because the thresholds after +-10 mV bound no row and cost a third of its time. `signoff sim signoff/modulator_sky130.toml comparator_threshold -D histories=all` adds them. The results page "Comparator decision time on the extracted clock generator" (from `python studies/decision_on_generator.py`) runs the extracted clock generator and switch control with the extracted comparator, its Y and YB on the block's decode inputs and its reset on YRST, and checks the row against it.

## Clock generator and switch control

The clock generator makes PHI1 to PHI4 at fs/4, CLK1 and CLK2 at fs and the DAC window DACW from CLK and RST, out of sky130_fd_sc_hd cells. A one-hot ring of four reset flops holds the phase, and each phase rises only after the other three have been low for a chain of delay cells. CLK1 and CLK2 form a cross-coupled pair with a delay chain on each side. DACW rises a chain after CLK1 falls and falls at once when CLK rises. The ring is clocked from a tap of the chain behind CLK2B, which starts only after DACW has fallen, so every period ends in the order DACW, PHIk, then PHI(k+1) with CLK1. RST clears the ring at once, and two flops on falling CLK edges release it, so PHI1 is the first phase after a release and comes with CLK1.

The block clock_generator also holds the switch control, which decodes these clocks with the comparator's Y and YB into the control of every switch of the sampling stages and feedback cells, each with its complement. The two sides of the modulator share every control, and each side's cells wire it to their own reference.

| output | closes | during |
|---|---|---|
| PHIk | input switch of stage k | PHIk |
| DACHk, DACLk | DAC switch of stage k that Y high or Y low selects | PHIk and DACW |
| FIRSTk | first share of stage k (C_S top plate to C_H1) | PHI(k+1), and RST |
| SECONDk | second share of stage k (C_S top plate to C_H2) | PHI(k+2) and CLK1 |
| BOTTOMk | C_S bottom plate of stage k to VCM | FIRSTk or SECONDk, closing two delay cells after it |
| ZERO | C_H2 to C_H2Z | CLK2 |
| FBSHARE | C_FB top plate to C_H2 | CLK1 |
| FBH, FBL | C_FB precharge to the reference that Y high or Y low selects | DACW; FBL also through RST |
| HOLDRST | C_H1, C_H2 and C_H2Z top plates to VCM | RST |
| CLK1, CLK2, YRST | the comparator's clocks and its reset, which holds Y low | |

Stage indices run modulo 4. RST opens every input, DAC, second-share and feedback-share switch at once, since it clears the phase ring and a flop (run) that gates DACW and FBSHARE. The first-share, bottom-plate, hold-plate reset, FBL and YRST outputs close six delay cells later, so no conflicting pair meets while the phases clear. The hold plates and the first shares are released with the ring's release, half a period before PHI1. FBL and YRST are released only by the first ring clock, so C_FB holds the reference that Y low selects, and Y stays low, through the half period in which the comparator would already decide.

Each variant is a `ClockGenerator` record in spec/clock_sky130.yaml, with the delays counted in kit delay cells, and `decode: true` adds the switch control. clock_generator_long is the generator alone, with a longer dead time. `python -m gossamer_charge.blocks.clock_generator spec/clock_sky130.yaml --layout --out build` (run by `make views`) writes the structural Verilog (which OpenROAD reads, but Icarus Verilog and Yosys refuse, because each delay cell's instance has the name of its output net) and the SPICE of each record, which includes the kit's own cell netlists, and places and routes the Verilog with OpenROAD (`python -m gossamer_charge.blocks.stdcell_layout`, on src/gossamer_charge/blocks/stdcell_flow.tcl) without resizing or buffering, so the layout holds exactly the record's cells. klayout.db merges the routed DEF with the kit's cell GDS into build/gds, and OpenROAD writes the LEF abstract.

The control_ rows of clock_generator come from `python -m gossamer_charge.measure.control` on the extracted block. Its testbench drives CLK and RST, and drives Y and YB through XSPICE bridges from a fixed decision pattern, each decision a decision time after the block's own CLK1 falls. The decision times are the comparator_decision row's figures, held in the configuration's `decisions` entry, which `make check-decisions` compares with the row of the same run. Every output carries the gate load of its switches on both sides (results page "Gate loads of the switch control", `python studies/switch_gate_loads.py`), the comparator's inputs, and 20 fF of routing as an estimate until the modulator is extracted (`--wire` changes it). RST is released once while CLK is high and once while it is low, and asserted in normal operation once in a DAC window with Y high and once while CLK1 is high. `python studies/control_crossings.py` runs the comparator and the control testbench at the corner crossings outside CI (results page "Switch control at the corner crossings"). The control_long_ rows of clock_generator_long come from `python -m gossamer_charge.measure.clock`, which loads the generator's outputs with fixed switch gate loads. The results pages "Clock generator on the extracted layout" and "Clock generator dead time against Liberty delays" describe the generator alone.

## Sampling stage, feedback and reset cells

Each side of the modulator places four copies of sampling_stage, one feedback_cell and one reset_cell, all drawn from the switch primitive and, for C_FB, the MIM primitive. Both sides use the same cells. Each cell's VREFP pin is the reference that Y high selects, so the top wires one side's VREFP and VREFN pins the other way round and gives that side's stages the other input.

| cell | switch | joins | closed by |
|---|---|---|---|
| sampling_stage | INPUT (tg_lvt_n50_p50_l15_35_f4) | VIN to BOT, the C_S bottom plate | PHI |
| | DACH, DACL (tg_lvt_n50_p50_l15_35_f4) | VREFP or VREFN to TOP, the C_S top (summing) plate | DACH, DACL |
| | FIRST_NEAR, FIRST_FAR (tg_lvt_n100_p100_l15_35_f1) | TOP to CH1 through FIRST_MID | FIRST |
| | FIRST_LEAK (tg_std_n100_p100_l15_15_f1) | FIRST_MID to VCM | FIRSTB |
| | SECOND_NEAR, SECOND_FAR, SECOND_LEAK | the same to CH2 through SECOND_MID | SECOND, SECONDB |
| | BOTTOM (tg_std_n100_p100_l15_15_f1) | BOT to VCM | BOTTOM |
| feedback_cell | C_FB (mim_w1_l1) | CFB to VCM | |
| | PRECHARGE_H, PRECHARGE_L (tg_std_n42_p42_l15_15_f1) | VREFP or VREFN to CFB | FBH, FBL |
| | SHARE_NEAR, SHARE_FAR (tg_lvt_n42_p42_l15_35_f1) | CFB to CH2 through SHARE_MID | FBSHARE |
| | SHARE_LEAK (tg_std_n42_p42_l15_15_f1) | SHARE_MID to VCM | FBSHAREB |
| reset_cell | RESET_H1, RESET_H2, RESET_H2Z (tg_std_n100_p100_l15_15_f1) | CH1, CH2 and CH2Z to VCM | HOLDRST |
| | ZERO (tg_lvt_n200_p200_l15_35_f4) | CH2 to CH2Z | ZERO |

Every switch takes a control on its nmos gates and the complement on its pmos gates, and each middle (leakage-reduction) switch is driven the other way round, so it holds its node at VCM while its share path is open. Each cell is one record in spec/switch_cells_sky130.yaml that names its switches and capacitor as cells of spec/primitives_sky130.yaml. `python -m gossamer_charge.blocks.switch_cells spec/switch_cells_sky130.yaml --out build` (run by `make views`) writes the SPICE (the primitives' subcircuits and the cell), the GDS and the LEF of each. The switches stand in one row, every pin is strapped on met2 to a met3 track, the supplies and controls run in a channel below the row and the plates and references in one above it, and the quiet nets (VCM, VREFP, VREFN) lie between the plate tracks. In the feedback cell, the three switches on C_FB share one met1 bar that a via stack takes to the MIM's top plate, so the node's wiring stays near 3.6 fF. The results page "Sampling stage, feedback and reset cells" gives the areas and the extracted plate capacitances.

The stage testbench (`python -m gossamer_charge.measure.stage`, the stage bench of the modulator configuration) joins the extracted cells to extracted MIM units and prints the residual of each event, the charge that each switch injects when it opens, and the charge that reaches C_H1 over the input range, with the DAC switch opening before the input switch and, for comparison, after it (results page "Sampling stage settling and injection"). `python -m gossamer_charge.measure.stage --tables ... --out spec/stage_injection_sky130.yaml` turns the values of such a run into the table that the behavioural model and the sndr bench take. The share switches' flavour was chosen by `python studies/share_switch_flavour.py` (design study, "Share switches").

## Layout of the repository

| path | contents |
|---|---|
| src/gossamer_charge/kits | layer map, rule values, devices and corners of each kit |
| src/gossamer_charge/layout | drawing on klayout.db and the LEF writer |
| src/gossamer_charge/primitives | one module per primitive |
| src/gossamer_charge/blocks | generators of the modulator's blocks (the comparator's layout, the clock generator and switch control with their OpenROAD flow, and the sampling stage, feedback and reset cells) |
| src/gossamer_charge/modulator | behavioural model, closed forms, the conventional loop and the specification records |
| src/gossamer_charge/measure | SNDR estimator, capacitor ratios, guard-ring check, comparator threshold and decision time, clock and switch control timing, the stage testbench, ngspice runs |
| spec | parameter sweeps, the block records, the modulator's operating point and design values, and the stage's injection table |
| cells | hand-written schematics of blocks (the comparator) |
| benches | ngspice testbenches run through `signoff sim` |
| studies | scripts of the design study and the paper's studies |
| signoff | sign-off configurations, the locked limits (copied from the shared lock, never edited) and pending |
| tests | pytest, with cases/ for inputs written here |
| doc | the design study, the paper reproduction, the project's own design review table, and results/ |
