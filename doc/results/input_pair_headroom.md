Made by `python studies/input_pair_headroom.py` (ngspice on the kit's model library, pfet_01v8_lvt and nfet_01v8 at w=20 l=0.5, 7.5 uA each, diode-connected).

Tail headroom is what is left for the tail current source: VDD - VCM - |VGS| for a pmos pair, VCM - VGS for an nmos pair.

| corner | VDD (V) | pmos lvt VGS (V) | nmos VGS (V) | VCM 0.7 V, Vr 0.5 V: pmos tail (V) | VCM 0.7 V, Vr 0.5 V: nmos tail (V) | VCM 0.9 V, Vr 0.7 V: pmos tail (V) | VCM 0.9 V, Vr 0.7 V: nmos tail (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.8 | 0.454 | 0.598 | 0.646 | 0.102 | 0.446 | 0.302 |
| tt | 1.62 | 0.454 | 0.598 | 0.466 | 0.102 | 0.266 | 0.302 |
| ss_cold | 1.8 | 0.667 | 0.663 | 0.433 | 0.037 | 0.233 | 0.237 |
| ss_cold | 1.62 | 0.667 | 0.663 | 0.253 | 0.037 | 0.053 | 0.237 |
| ff_hot | 1.8 | 0.266 | 0.542 | 0.834 | 0.158 | 0.634 | 0.358 |
| ff_hot | 1.62 | 0.266 | 0.542 | 0.654 | 0.158 | 0.454 | 0.358 |
