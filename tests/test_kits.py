"""Kit registry and the sky130A kit."""

import pytest

from gossamer_charge import KitError, ParameterError
from gossamer_charge.kits import Kit, get_kit
from gossamer_charge.primitives import MimCapacitor, TransmissionGate, build

SWITCH = TransmissionGate("tg_kit", 0.42, 0.42, 0.15, 0.15, 1)

# Layers the views are checked against
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nwell": (64, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
}

RULES = {
    "mos.wmin": 0.42,
    "capm.1": 1.0,
    "capm.3": 0.14,
    "capm.4": 0.14,
    "length_min.nfet": 0.15,
    "length_min.pfet": 0.15,
    "length_min.nfet_lvt": 0.15,
    "length_min.pfet_lvt": 0.35,
    "poly.8": 0.13,
    "licon.1": 0.17,
    "via3.1": 0.2,
    "via3.2": 0.2,
}

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}


@pytest.fixture(scope="module")
def sky130():
    return get_kit("sky130A")


def test_sky130_loads(sky130):
    assert isinstance(sky130, Kit)
    assert sky130.name == "sky130A"
    assert sky130.grid == pytest.approx(0.005)
    assert get_kit(sky130) is sky130


@pytest.mark.parametrize("name, numbers", LAYERS.items(), ids=list(LAYERS))
def test_sky130_layers(sky130, name, numbers):
    layer = sky130.layer(name)
    assert (layer.number, layer.drawing) == numbers


@pytest.mark.parametrize("name", ["li", "met1", "met2", "met3", "met4", "met5"])
def test_sky130_metal_purposes(sky130, name):
    layer = sky130.layer(name)
    assert (layer.label, layer.pin) == (5, 16)


@pytest.mark.parametrize("name, value", RULES.items(), ids=list(RULES))
def test_sky130_rules(sky130, name, value):
    assert sky130.rule(name) == pytest.approx(value)


@pytest.mark.parametrize("name, model", DEVICES.items(), ids=list(DEVICES))
def test_sky130_devices(sky130, name, model):
    assert sky130.device(name) == model


def test_sky130_corners(sky130):
    assert [corner.name for corner in sky130.corners] == ["tt", "ss_cold", "ff_hot"]
    assert sky130.vdd == pytest.approx(1.8)
    low, high = sky130.supply_range
    assert low < sky130.vdd < high


def test_unknown_names_inside_kit_are_refused(sky130):
    with pytest.raises(ParameterError):
        sky130.layer("met9")
    with pytest.raises(ParameterError):
        sky130.rule("capm.99")
    with pytest.raises(ParameterError):
        sky130.device("nfet_99v9")


@pytest.mark.parametrize("microns, on_grid", [(0.42, True), (0.005, True), (99.995, True), (0.4225, False), (0.152, False)])
def test_manufacturing_grid(sky130, microns, on_grid):
    assert sky130.on_grid(microns) is on_grid
    if on_grid:
        assert sky130.nm(microns) == round(microns * 1000)
    else:
        with pytest.raises(ParameterError):
            sky130.nm(microns)


@pytest.mark.parametrize("microns, snapped", [(0.42, 0.42), (0.4225, 0.425), (0.4201, 0.425), (1.0, 1.0)])
def test_snap_up(sky130, microns, snapped):
    assert sky130.snap_up(microns) == pytest.approx(snapped)


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        get_kit("nokit")


def test_registered_kit_not_built_yet():
    with pytest.raises(KitError, match="not built yet"):
        get_kit("ihp-sg13g2")


@pytest.mark.parametrize("record", [SWITCH, MimCapacitor("mim_kit", 1.0, 1.0)], ids=["switch", "mim"])
def test_build_on_unknown_kit_writes_nothing(record, tmp_path):
    out = tmp_path / "out"

    with pytest.raises(KitError):
        build(record, kit="nokit", out=out)

    assert not out.exists()
    assert list(tmp_path.iterdir()) == []


def test_invalid_record_on_unknown_kit_reports_the_kit(tmp_path):
    with pytest.raises(KitError):
        build(TransmissionGate("tg_kit", 0.1, 0.42, 0.15, 0.15, 1), kit="nokit", out=tmp_path / "out")

