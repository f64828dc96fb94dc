"""Capacitor ratio measurement."""

import os
import re
from pathlib import Path

import pytest

from gossamer_charge.measure.ratio import (
    RatioError,
    build_deck,
    check_array,
    largest_error,
    main,
    measure_capacitances,
    parse_netlist,
    ratio_errors,
    read_sweep,
)

CASES = Path(__file__).parent / "cases" / "ratio"
FIXTURES = Path(__file__).parent / "fixtures"
LIMIT_PCT = 0.5
HAND_TOLERANCE = LIMIT_PCT / 100

# Kit MIM values at tt (parameters_cap_nom.spice)
MIM_AREA_CAP = 2e-15
MIM_WIDTH_OFFSET_UM = 0.15


def agrees(value, expected, tolerance):
    return abs(value / expected - 1) <= tolerance


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def run_command(capsys, netlist, header=CASES / "plain_header.spice", sweep=CASES / "three_groups.yaml"):
    capsys.readouterr()
    code = main(["--sweep", str(sweep), "--netlist", str(netlist), "--header", str(header)])
    captured = capsys.readouterr()
    print(captured.err.strip())
    return code, captured.out


# Errors either side of the limit


@pytest.mark.parametrize("error_pct", [0.49, 0.51])
def test_error_either_side_of_half_percent(error_pct):
    units = {"A": 4, "B": 4}
    capacitances = {"A": 210e-15, "B": 210e-15 * (1 + error_pct / 100)}
    result = ratio_errors(capacitances, units, "A")
    print(f"B at +{error_pct} %: ratio {result['B'].ratio:.6f}, error {result['B'].error_pct:.4f} %")

    assert result["A"].ratio == 1.0 and result["A"].error_pct == 0.0
    assert result["B"].error_pct == pytest.approx(error_pct, rel=1e-9)
    assert (result["B"].error_pct > LIMIT_PCT) == (error_pct > LIMIT_PCT)


def test_low_side_counts_as_much_as_high_side():
    result = ratio_errors({"A": 200e-15, "B": 1600e-15 * (1 - 0.0051)}, {"A": 2, "B": 16}, "A")
    assert result["B"].ratio == pytest.approx(0.9949, rel=1e-12)
    assert result["B"].error_pct == pytest.approx(0.51, rel=1e-9)


# Worst group in both orders


@pytest.mark.parametrize("deviations, worst", [({"B": 0.3, "C": -0.4}, "C"), ({"B": -0.4, "C": 0.3}, "B")])
def test_largest_error_names_the_worst_group(deviations, worst):
    units = {"A": 2, "B": 16, "C": 16}
    capacitances = {"A": 418e-15} | {name: 418e-15 * 8 * (1 + pct / 100) for name, pct in deviations.items()}
    result = ratio_errors(capacitances, units, "A")
    group, value = largest_error(result)
    print(f"deviations {deviations}: largest {value:.4f} % in group {group}")

    assert group == worst
    assert value == pytest.approx(0.4, rel=1e-9)
    assert largest_error({("cca_a2_b16_c16", name): ratio.error_pct for name, ratio in result.items()}) == (("cca_a2_b16_c16", worst), value)


def test_ratio_errors_refuse_empty_and_zero_groups():
    with pytest.raises(RatioError):
        ratio_errors({"A": 0.0, "B": 1e-15}, {"A": 1, "B": 1}, "A")
    with pytest.raises(RatioError):
        ratio_errors({"A": 1e-15}, {"A": 1, "B": 1}, "A")
    with pytest.raises(RatioError):
        largest_error({})


# Missing and garbled input


def test_missing_group_is_refused(capsys):
    array = read_sweep(CASES / "three_groups.yaml")[0]
    with pytest.raises(RatioError, match="TOP_C"):
        check_array(parse_netlist((CASES / "missing_group.spice").read_text()), array)

    code, out = run_command(capsys, CASES / "missing_group.spice")
    assert code != 0 and "error_pct" not in out


def test_missing_array_is_refused():
    array = read_sweep(CASES / "three_groups.yaml")[0]
    with pytest.raises(RatioError, match="not in the netlist"):
        check_array(parse_netlist((CASES / "plain.spice").read_text()), array)


@pytest.mark.parametrize("text", [
    (CASES / "garbled.spice").read_text(),
    ".subckt cca_plain TOP_A TOP_B BOT DUMMY\nC1 TOP_A BOT 150f\nM1 TOP_B BOT BOT BOT nfet\n.ends\n",
    ".subckt cca_plain TOP_A TOP_B BOT DUMMY\nC1 TOP_A BOT fifteen\n.ends\n",
    ".subckt cca_plain TOP_A TOP_B BOT DUMMY\nC1 TOP_A BOT 150f\n",
    "+ w=10\n.subckt cca_plain TOP_A BOT\n.ends\n",
    "* comments only\n",
])
def test_garbled_netlist_is_refused(text):
    with pytest.raises(RatioError) as error:
        parse_netlist(text)
    print(f"refused: {error.value}")


def test_garbled_file_fails_the_command(capsys):
    code, out = run_command(capsys, CASES / "garbled.spice")
    assert code != 0 and "error_pct" not in out


def test_empty_and_missing_files_fail_the_command(capsys, tmp_path):
    with pytest.raises(RatioError, match="empty"):
        parse_netlist((CASES / "empty.spice").read_text())

    for netlist, header in [(CASES / "empty.spice", CASES / "plain_header.spice"),
                            (tmp_path / "absent.spice", CASES / "plain_header.spice"),
                            (CASES / "plain.spice", tmp_path / "absent_header.spice")]:
        code, out = run_command(capsys, netlist, header, CASES / "plain.yaml")
        assert code != 0 and out == ""

    code, out = run_command(capsys, CASES / "plain.spice", CASES / "plain_header.spice", tmp_path / "absent.yaml")
    assert code != 0 and out == ""


def test_deck_drives_each_group_in_turn():
    deck = build_deck("cca_plain", ["TOP_A", "TOP_B", "BOT", "DUMMY"], [("TOP_A", "BOT"), ("TOP_B", "BOT")],
                      CASES / "plain.spice", CASES / "plain_header.spice")
    assert deck.startswith("* ")
    assert "xcell p0_top_a p1_top_b p2_bot p3_dummy cca_plain" in deck
    assert deck.count("acmag=1") == 2 and deck.count("ac lin 1 1e+06 1e+06") == 2
    assert "mag(i(vp2_bot))" in deck and "set num_threads=1" in deck
    with pytest.raises(RatioError):
        build_deck("cca_plain", ["TOP_A", "BOT"], [("TOP_C", "BOT")], CASES / "plain.spice", CASES / "plain_header.spice")


# AC measurement on plain capacitors


def test_command_measures_plain_capacitors(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, out = run_command(capsys, CASES / "plain.spice", sweep=CASES / "plain.yaml")
    print(out)
    values = figures(out)

    assert code == 0
    assert values["cap_ff_cca_plain_a"] == pytest.approx(150.0, rel=1e-3)
    assert values["cap_ff_cca_plain_b"] == pytest.approx(301.5, rel=1e-3)
    assert values["ratio_cca_plain_a"] == 1.0
    assert values["ratio_cca_plain_b"] == pytest.approx(1.005, rel=1e-5)
    assert values["ratio_error_pct"] == values["error_pct"] == pytest.approx(0.5, rel=1e-3)
    assert out.rstrip().splitlines()[-1].startswith("error_pct = ")
    assert (tmp_path / "ratio_cca_plain.log").is_file()


# Hand calculation of the extracted unit MIM


def tt_capacitor_header(root):
    # Leave out the device models of the tt section, because the FET models alone take ten seconds to load
    section = re.search(r"(?ms)^\.lib tt\n(.*?)^\.endl tt", (root / "sky130.lib.spice").read_text())[1]
    lines = ["* tt section, parameters and capacitor models only"]
    for line in section.splitlines():
        if line.startswith(".param"):
            lines.append(line)
        elif found := re.fullmatch(r"\.include (continuous/(parameters_\w+|models_global|models_capacitors)\.spice)", line.strip()):
            lines.append(f'.include "{root / found[1]}"')
    return "\n".join(lines) + "\n"


def test_unit_mim_matches_hand_calculation(tmp_path):
    root = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"

    # Confirm the kit's nominal MIM values
    parameters = (root / "continuous" / "parameters_cap_nom.spice").read_text()
    area_cap = re.search(r"sw_cap_mim_ca = \{([-+.\de]+)\+corner_factor\*0\.0\}", parameters)
    width_offset = re.search(r"sw_cap_mim_dw = \{([-+.\de]+)\+corner_factor\*0\.0\}", parameters)
    assert float(area_cap[1]) == MIM_AREA_CAP
    assert float(width_offset[1]) * 1e6 == pytest.approx(MIM_WIDTH_OFFSET_UM)

    # Add the model's plate capacitance and the extracted TOP-BOT parasitics
    netlist = FIXTURES / "mim_w10_l10.extracted.spice"
    cell = parse_netlist(netlist.read_text())["mim_w10_l10"]
    (device,) = [element for element in cell.elements if element.model == "sky130_fd_pr__cap_mim_m3_1"]
    size = dict(device.params)
    plate = MIM_AREA_CAP * (float(size["w"]) + MIM_WIDTH_OFFSET_UM) * (float(size["l"]) + MIM_WIDTH_OFFSET_UM)
    fringe = sum(element.value for element in cell.between("TOP", "BOT") if element.model == "")
    hand = plate + fringe

    # Measure with the capacitor part of the tt section
    header = tmp_path / "tt.spice"
    header.write_text(tt_capacitor_header(root))
    (measured,) = measure_capacitances(cell.name, cell.ports, [("TOP", "BOT")], netlist, header, tmp_path)
    print(f"plate {plate * 1e15:.4f} fF + parasitic {fringe * 1e15:.4f} fF = {hand * 1e15:.4f} fF, ngspice {measured * 1e15:.4f} fF")

    assert agrees(hand, 215.24844e-15, 1e-6)
    assert agrees(measured, hand, HAND_TOLERANCE)
    assert not agrees(measured * 2, hand, HAND_TOLERANCE)
    assert not agrees(measured / 2, hand, HAND_TOLERANCE)
