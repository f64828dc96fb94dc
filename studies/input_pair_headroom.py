"""Tail headroom of the preamplifier's input pair at both candidate common modes."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

COMMAND = "python studies/input_pair_headroom.py"
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 85)}
SUPPLIES = (1.8, 1.62)
# One side of a 15 uA first-stage tail, and the large input devices of the plan
SIDE_CURRENT_UA = 7.5
DEVICE = "w=20 l=0.5"
POINTS = {"VCM 0.7 V, Vr 0.5 V": 0.7, "VCM 0.9 V, Vr 0.7 V": 0.9}
DECK = """Input pair gate-source voltage
.lib {library} {process}
.temp {temp}
vpower vdd 0 {vdd}
xpmos drain_p drain_p vdd vdd sky130_fd_pr__pfet_01v8_lvt {device}
ipmos drain_p 0 {current}u
inmos vdd drain_n {current}u
xnmos drain_n drain_n 0 0 sky130_fd_pr__nfet_01v8 {device}
.control
op
let vgs_p = v(vdd) - v(drain_p)
echo "vgs_p = $&vgs_p"
echo "vgs_n = $&v(drain_n)"
.endc
.end
"""


def run(process, temp, vdd):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise SystemExit(f"input pair headroom: no model library at {library}")
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "pair.sp"
        deck.write_text(DECK.format(library=library, process=process, temp=temp, vdd=vdd, device=DEVICE,
                                    current=SIDE_CURRENT_UA))
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    figures = dict(re.findall(r"^(vgs_[pn]) = ([-+0-9.eE]+)", done.stdout, re.M))
    if done.returncode != 0 or set(figures) != {"vgs_p", "vgs_n"}:
        raise SystemExit(f"input pair headroom: ngspice failed at {process} {temp} C:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return float(figures["vgs_p"]), float(figures["vgs_n"])


def main():
    lines = [f"Made by `{COMMAND}` (ngspice on the kit's model library, pfet_01v8_lvt and nfet_01v8 at {DEVICE}, "
             f"{SIDE_CURRENT_UA:g} uA each, diode-connected).", "",
             "Tail headroom is what is left for the tail current source: VDD - VCM - |VGS| for a pmos pair, "
             "VCM - VGS for an nmos pair.", "",
             "| corner | VDD (V) | pmos lvt VGS (V) | nmos VGS (V) | " +
             " | ".join(f"{label}: pmos tail (V) | {label}: nmos tail (V)" for label in POINTS) + " |",
             "|---|---|---|---|" + "---|---|" * len(POINTS)]
    for corner, (process, temp) in CORNERS.items():
        for vdd in SUPPLIES:
            print(f"input pair headroom: {corner} at {vdd} V")
            vgs_p, vgs_n = run(process, temp, vdd)
            cells = [f"{vdd - vcm - vgs_p:.3f} | {vcm - vgs_n:.3f}" for vcm in POINTS.values()]
            lines.append(f"| {corner} | {vdd:g} | {vgs_p:.3f} | {vgs_n:.3f} | " + " | ".join(cells) + " |")
    Path("doc/results/input_pair_headroom.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
