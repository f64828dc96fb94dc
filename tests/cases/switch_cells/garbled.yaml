kit: sky130A
primitives: [unclosed
