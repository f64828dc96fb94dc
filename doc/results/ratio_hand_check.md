# Hand check of the ratio measurement

The ratio bench (`python -m gossamer_charge.measure.ratio`) finds each group's capacitance as the AC current that flows into the group's bottom net when its top net is driven with 1 V at 1 MHz and every other port is held at 0 V. This page compares that figure with a hand calculation on the extracted unit capacitor mim_w10_l10 at tt, so that you can trust the bench before you read any array ratio from it.

## Extracted netlist

The netlist is made with these commands, and a copy is kept in tests/fixtures/mim_w10_l10.extracted.spice:

    make views
    signoff extract signoff/primitives_sky130.toml mim_w10_l10

Magic writes the MIM as one instance of the kit subcircuit with the drawn size in um, followed by the wiring capacitances:

    X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
    Cw0 BOT TOP 9.20344e-15
    Cw1 BOT untied_substrate 3.20189e-15
    Cw2 TOP untied_substrate 1.4064e-15

In the arrays, every unit is extracted as its own instance with w=10 and l=10, including the dummies (both plates on DUMMY). Magic does not merge the parallel units of a group with the extraction settings that signoff uses.

## Hand calculation

The kit's model (models_capacitors.spice) gives carea = sw_cap_mim_ca (w + dw)(l + dw), with sizes in um. At tt, parameters_cap_nom.spice sets sw_cap_mim_ca to 2e-15 F/um2 and sw_cap_mim_dw to 0.15 um. Only Cw0 lies between TOP and BOT. Cw1 and Cw2 go to the substrate, which the measurement holds at AC ground, so they carry no current into BOT.

| term | value |
|---|---|
| effective plate (w + dw)(l + dw) | 10.15 um x 10.15 um = 103.0225 um2 |
| plate capacitance, 2 fF/um2 x 103.0225 um2 | 206.0450 fF |
| Cw0 between TOP and BOT | 9.2034 fF |
| hand total | 215.2484 fF |
| ngspice AC figure at tt | 215.2484 fF |
| difference | below 0.0001 % |

The AC figure comes from the bench's own `measure_capacitances` on build/extracted/mim_w10_l10.spice, with a header that holds the line `.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt` (PDK_ROOT expanded). ngspice printed `cap_0 = 2.1524844000e-13`.

    .venv/bin/python -c "
    from pathlib import Path
    from gossamer_charge.measure.ratio import measure_capacitances
    print(measure_capacitances('mim_w10_l10', ['TOP', 'BOT'], [('TOP', 'BOT')],
          Path('build/extracted/mim_w10_l10.spice'), Path('tt.spice'), Path('.')))"

## Test

`test_unit_mim_matches_hand_calculation` in tests/test_ratio.py repeats this comparison on the fixture and requires agreement within 0.5 %, so a bench that doubles or halves a capacitance fails it. The test reads the two MIM parameters from the kit and fails if they differ from the values above. It loads only the parameter and capacitor-model lines of the tt section, because the transistor models take about ten seconds to load and do not change the result.
