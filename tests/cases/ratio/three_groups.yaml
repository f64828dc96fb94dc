# One array with a shared bottom plate, as the C_H arrays use it
arrays:
  - name: cca_a2_b16_c16
    unit_width: 10.0
    unit_length: 10.0
    rows: 4
    dummy_net: DUMMY
    groups:
      - {name: A, units: 2, bottom: BOT}
      - {name: B, units: 16, bottom: BOT}
      - {name: C, units: 16, bottom: BOT}
