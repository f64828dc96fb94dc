"""SKY130 (sky130A) layer map, rules and devices."""

from .base import Corner, Kit, Layer

# Layers with drawing, label and pin purposes
LAYERS = {
    "nwell": Layer("nwell", 64, 20, 5, 16),
    "diff": Layer("diff", 65, 20, 6, 16),
    "tap": Layer("tap", 65, 44, 5),
    "poly": Layer("poly", 66, 20, 5, 16),
    "licon": Layer("licon", 66, 44),
    "npc": Layer("npc", 95, 20),
    "li": Layer("li", 67, 20, 5, 16),
    "mcon": Layer("mcon", 67, 44),
    "met1": Layer("met1", 68, 20, 5, 16),
    "via": Layer("via", 68, 44),
    "met2": Layer("met2", 69, 20, 5, 16),
    "via2": Layer("via2", 69, 44),
    "met3": Layer("met3", 70, 20, 5, 16),
    "via3": Layer("via3", 70, 44),
    "met4": Layer("met4", 71, 20, 5, 16),
    "via4": Layer("via4", 71, 44),
    "met5": Layer("met5", 72, 20, 5, 16),
    "capm": Layer("capm", 89, 44),
    "nsdm": Layer("nsdm", 93, 44),
    "psdm": Layer("psdm", 94, 20),
    "lvtn": Layer("lvtn", 125, 44),
    "hvtp": Layer("hvtp", 78, 44),
    "boundary": Layer("boundary", 235, 4),
}

# Rule values in um, named as in the kit's rule decks
RULES = {
    "nwell.1": 0.84,  # width
    "nwell.2a": 1.27,  # spacing
    "difftap.1": 0.15,  # width
    "difftap.3": 0.27,  # spacing
    "difftap.8": 0.18,  # nwell enclosure of p+ diffusion
    "difftap.9": 0.34,  # n+ diffusion to nwell
    "difftap.10": 0.18,  # nwell enclosure of n+ tap
    "difftap.11": 0.13,  # p+ tap to nwell
    "poly.1a": 0.15,  # width
    "poly.2": 0.21,  # spacing
    "poly.4": 0.075,  # poly on field to diffusion
    "poly.7": 0.25,  # diffusion extension beyond the gate
    "poly.8": 0.13,  # poly extension beyond diffusion
    "licon.1": 0.17,  # size
    "licon.2": 0.17,  # spacing
    "licon.5a": 0.04,  # diffusion enclosure
    "licon.5c": 0.06,  # diffusion enclosure, one direction
    "licon.7": 0.12,  # tap enclosure, one direction
    "licon.8": 0.05,  # poly enclosure
    "licon.8a": 0.08,  # poly enclosure, one direction
    "licon.11": 0.055,  # diffusion contact to gate
    "licon.14": 0.19,  # poly contact to diffusion
    "npc.1": 0.27,  # width
    "npc.enclosure": 0.1,  # npc enclosure of a poly contact
    "li.1": 0.17,  # width
    "li.3": 0.17,  # spacing
    "li.5": 0.08,  # enclosure of licon, one direction
    "li.6": 0.0561,  # area in um2
    "ct.1": 0.17,  # mcon size
    "ct.2": 0.19,  # mcon spacing
    "m1.1": 0.14,  # width
    "m1.2": 0.14,  # spacing
    "m1.4": 0.03,  # enclosure of mcon
    "m1.5": 0.06,  # enclosure of mcon, one direction
    "m1.6": 0.083,  # area in um2
    "via.1a": 0.15,  # size
    "via.2": 0.17,  # spacing
    "via.4a": 0.055,  # met1 enclosure
    "via.5a": 0.085,  # met1 enclosure, one direction
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,  # enclosure of via
    "m2.5": 0.085,  # enclosure of via, one direction
    "via2.1a": 0.2,
    "via2.2": 0.2,
    "via2.4": 0.04,  # met2 enclosure
    "via2.5": 0.085,  # met3 enclosure, one direction
    "m3.1": 0.3,
    "m3.2": 0.3,
    "m3.4": 0.065,  # enclosure of via2
    "via3.1": 0.2,
    "via3.2": 0.2,
    "via3.4": 0.06,  # met3 enclosure
    "via3.5": 0.09,  # met3 enclosure, one direction
    "m4.1": 0.3,
    "m4.2": 0.3,
    "m4.3": 0.065,  # enclosure of via3
    "via4.1": 0.8,
    "via4.2": 0.8,
    "via4.4": 0.19,  # met4 enclosure
    "m5.1": 1.6,
    "m5.2": 1.6,
    "m5.3": 0.31,  # enclosure of via4
    "capm.1": 1.0,  # width
    "capm.2a": 0.84,  # spacing
    "capm.2b": 1.2,  # spacing between bottom plates
    "capm.3": 0.14,  # met3 enclosure of capm
    "capm.4": 0.14,  # capm enclosure of via3
    "capm.11": 1.34,  # capm to unrelated met3, as Magic's deck has it (the KLayout deck checks 0.5)
    "capm.8": 0.1,  # capm to via2
    "nsd.5a": 0.125,  # implant enclosure of diffusion
    "nsdm.1": 0.38,  # implant spacing
    "nsdm.2": 0.38,  # implant width
    "nsd.5b": 0.125,  # implant enclosure of tap
    "psdm.1": 0.38,  # implant spacing
    "lvtn.1a": 0.38,
    "lvtn.4b": 0.18,  # lvtn enclosure of gate
    "mos.wmin": 0.42,  # narrowest width with a model
    "mos.wmax": 100.0,
}

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}

# Shortest gate each device has a model for
LENGTH_MIN = {"nfet": 0.15, "pfet": 0.15, "nfet_lvt": 0.15, "pfet_lvt": 0.35}
LENGTH_MAX = 20.0

CORNERS = (
    Corner("tt", "tt", 1.8, 27.0, "typical"),
    Corner("ss_cold", "ss", 1.8, -40.0, "high"),
    Corner("ff_hot", "ff", 1.8, 85.0, "low"),
)

KIT = Kit(
    name="sky130A",
    grid=0.005,
    layers=LAYERS,
    rules={**RULES, **{f"length_min.{device}": value for device, value in LENGTH_MIN.items()}, "length_max": LENGTH_MAX},
    devices=DEVICES,
    vdd=1.8,
    supply_range=(1.62, 1.98),
    corners=CORNERS,
    metals=("li", "met1", "met2", "met3", "met4", "met5"),
    cuts=("mcon", "via", "via2", "via3", "via4"),
)
