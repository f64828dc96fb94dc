# Two groups of plain capacitors, for the AC measurement without kit models
arrays:
  - name: cca_plain
    unit_width: 10.0
    unit_length: 10.0
    rows: 1
    dummy_net: DUMMY
    groups:
      - {name: A, units: 1, bottom: BOT}
      - {name: B, units: 2, bottom: BOT}
