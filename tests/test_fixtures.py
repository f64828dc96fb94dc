"""The paper's quoted numbers keep their title and sections."""

from pathlib import Path

import yaml

FIXTURE = Path(__file__).parent / "fixtures" / "paper_numbers.yaml"


def test_every_group_names_its_section():
    data = yaml.safe_load(FIXTURE.read_text())
    assert data["title"].startswith("Passive SC Delta-Sigma Modulator")
    groups = {name: value for name, value in data.items() if isinstance(value, dict)}
    assert groups
    for name, group in groups.items():
        assert str(group.get("section", "")).strip(), f"{name} has no section"
