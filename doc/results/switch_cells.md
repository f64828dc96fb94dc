Figures from the clean-clone CI run of commit fe602fe (`signoff run signoff/modulator_sky130.toml`), unless a line says otherwise.

# Sampling stage, feedback and reset cells

Each side of the modulator places four sampling_stage cells, one feedback_cell and one reset_cell. `python -m gossamer_charge.blocks.switch_cells spec/switch_cells_sky130.yaml --out build` draws them from the records of spec/switch_cells_sky130.yaml, whose switches and capacitor are cells of the primitives sweep, and writes the SPICE, GDS and LEF of each. The README lists every switch, what it joins and which control closes it.

| cell | switches | size (um) | area (um2) | drc, lvs, pex, lef |
|---|---|---|---|---|
| sampling_stage | 10 | 46.535 x 26.085 | 1213.9 | pass |
| feedback_cell | 5, and C_FB (1 um x 1 um MIM) | 26.105 x 16.125 | 420.9 | pass |
| reset_cell | 4 | 17.735 x 16.885 | 299.5 | pass |

Both sides together hold 11,150 um2 of these cells. The plan gave the switches, the comparator (10,638 um2) and the clock generator (2,633 um2) about 15,000 um2 together, so this part comes out at about 24,400 um2, 9,400 um2 over the plan's estimate, and the modulator's estimate moves from about 142,000 um2 to about 151,000 um2 against the specification's 200,000 um2.

## Ports

Every port is a met3 track that starts at the cell's left edge, and the LEF marks the whole track as the pin.

| cell | plates and references | controls, each with its complement (B) | supplies |
|---|---|---|---|
| sampling_stage | TOP (C_S top plate), BOT (C_S bottom plate), VIN, VREFP, VREFN, VCM, CH1, CH2 | PHI, DACH, DACL, FIRST, SECOND, BOTTOM | VDD, VSS |
| feedback_cell | CH2, VREFP, VREFN, VCM | FBH, FBL, FBSHARE | VDD, VSS |
| reset_cell | CH1, CH2, CH2Z, VCM | HOLDRST, ZERO | VDD, VSS |

The VREFP pin of the stage and of the feedback cell is the reference that Y high selects (DACH and FBH), and VREFN the one that Y low selects. On the side whose stages take the other input, the top connects VREFP to these VREFN pins and VREFN to the VREFP pins, so both sides use the same cells. C_FB's bottom plate is VCM, like those of the hold capacitors.

## Drawing

The switches stand in one row with their bottoms aligned and at least 1.4 um between neighbouring cells, which keeps their n-wells apart. Each switch has six met2 straps, one per pin, and each strap ends on a met3 track of its net. The supplies and controls run in a channel below the row and the plates and references in a channel above it, so no control track lies beside a plate track. In the upper channel VCM lies next to the row, then the middle nodes of the share paths, then TOP, BOT, VIN, VREFP, CH1, VREFN and CH2. VCM, VREFP, VREFN, VDD and VSS run the whole length of the row, so they stand between the plate tracks, and every other track ends at its last strap. The strap of a plate pin has a supply strap beside it, never a control strap.

In the stage, the two DAC switches and the near switches of both share paths stand at the left end, so the C_S top plate's track is short. In the feedback cell, the three switches on C_FB stand next to the capacitor with C_FB on their B rails, one met1 bar joins those rails, and a via stack at the end of the row takes the bar up to a met4 strap onto the MIM's top plate, 1.44 um from the capm. The feedback cell's share path uses 0.42 um switches, because C_FB is only a few femtofarads and every junction on its node adds to it.

## Extracted capacitance of the plate nets

The figures are the sum of the wiring capacitances on each net in the extracted netlist of the run above, in fF. They leave out the switches' junction and overlap capacitances, which the device models carry.

| cell | net | wiring (fF) |
|---|---|---|
| sampling_stage | TOP | 9.45 |
| sampling_stage | BOT | 11.62 |
| sampling_stage | CH1 | 8.61 |
| sampling_stage | CH2 | 7.61 |
| sampling_stage | FIRST_MID, SECOND_MID | 7.52, 7.03 |
| feedback_cell | CFB (C_FB's top plate, besides the MIM) | 3.63 |
| feedback_cell | SHARE_MID | 4.59 |
| reset_cell | CH1, CH2, CH2Z | 1.68, 7.44, 7.29 |

The stage testbench reads the top plate's parasitic at 15.1 fF at tt (results page "Sampling stage settling and injection"). That is the 9.45 fF of wiring plus the junctions of the four switches on TOP, so the two agree in size. Over the four stages of a side, the stage cells add about 34 fF to C_H1 and 30 fF to C_H2, about 0.16 % of each, and no more than 0.1 fF couples CH1 to CH2 in one stage.

C_FB is the MIM (2.65 fF at tt by the plan), 3.63 fF of wiring and the junctions of three 0.42 um switches, which is more than the plan's 1 fF for wiring and junctions together. Beta is therefore about 0.029 from the MIM and its wiring alone (6.28 fF on the extracted C_S of 216.7 fF at tt, design study "Which time constant the circuit follows"), and higher with the switches' junctions, against the plan's 0.0175. That lies near or past the peak of the behavioural sweep with comparator noise at beta = 0.03 (design study, "Feedback capacitor"), and the sndr bench, which is not built yet, is to take beta from the extracted values at every corner.

## Control loads

Each control's own wiring inside one cell is 3 to 16 fF (SECONDB is the largest, 16.3 fF in the stage), and every control drives one cell on each side. The control testbench of the switch control loads each output with 20 fF of routing as an estimate (README, "Clock generator and switch control"), which is below the two cells' wiring alone for the stage controls. The routing estimate is left as it is until the modulator top is extracted, and the control_current row, which already misses the plan's 20 uA, will rise with it.

## What is not in these cells

The cells have no guard ring of their own. The stage's controls are not shielded from its plate nets beyond the channel order, and their coupling is part of the charge that the stage testbench measures when each switch opens. The top level places the cells next to their capacitor units, wires them and shields the control buses (the next step of the plan).
