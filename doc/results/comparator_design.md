# Comparator design

The comparator decides the sign of the differential voltage on the second hold capacitors once per CLK period. It contains a two-stage preamplifier whose outputs are shorted between decisions, a StrongARM latch with a pmos input pair, one inverter on each latch output, an SR latch that holds Y and YB for the DAC switches and the output, and a small latch that times the shorts. The schematic is cells/comparator.spice, and it is the reference that LVS compares the layout against. It holds 143 kit transistors and no other element. `make views` draws the layout from this schematic, and signoff/modulator_sky130.toml signs it off with the rows listed at the end of this page. The full figures are in comparator_schematic.md (`python studies/comparator.py`) and comparator_extracted.md (`python studies/comparator.py --extracted`).

## Ports

| port | direction | description |
|---|---|---|
| INP, INN | input | differential input, common mode VCM = 0.7 V |
| CLK1 | input | first half of CLK: the preamplifier amplifies and the latch is reset |
| CLK2 | input | second half of CLK: the preamplifier's outputs are shorted |
| RST | input | reset, active high: Y is held low and YB high |
| IBIAS | input | 5 uA sunk into an nmos diode |
| Y, YB | output | decision, Y high when INP is above INN |
| VDD, VSS | supply | 1.8 V and ground |

## Operation

The preamplifier amplifies the input during the CLK1 half. The StrongARM latch evaluates while CLK1 is low, so it starts at the falling edge of CLK1. With PREAMPP above PREAMPN, LATCHP rises, its inverter pulls SETB low, and the SR latch raises Y. The other way round, LATCHN rises, RESETB falls and YB goes high. The comparator_decision row below gives the time from the edge to Y.

When CLK2 rises, EQ rises and two nmos switches short FIRSTP to FIRSTN and PREAMPP to PREAMPN. The outputs stay shorted through the CLK2 half and the dead time. When CLK1 rises, the latch resets its outputs to VSS, the inverters raise SETB and RESETB, and only then does EQ fall and release the preamplifier. Every decision therefore starts from the same state. The hold-capacitor plate that drives the comparator steps at every CLK1 and CLK2 edge in the loop, and a preamplifier whose outputs were not reset would carry a share of the previous half into the decision (R17 in the design review). A slow preamplifier now loses gain instead. Because EQ falls only after the latch and both inverters have settled, every edge that depends on the previous decision happens while the outputs are shorted, so none of them reaches the next decision through the wiring.

EQ comes from a set-reset latch built from a NOR of CLK2 and EQ, and a complex gate that clears EQ when CLK1, SETB and RESETB are all high. Its AND of SETB and RESETB is drawn as two stacks in parallel, SETB over RESETB and RESETB over SETB, so both signals carry the same load.

The first stage is continuous. Its pfet_01v8_lvt pair sits in an n-well tied to its tail, so the tail keeps the headroom that the design study found. The loads are long nmos devices in triode. Their common gate, LOAD_GATE, comes from a replica of one load finger that carries the same current, stacked under a diode, so the first stage's output common mode follows the replica across corners and supply. The replica diode keeps each load's drain at about half of its saturation voltage, because a small current mismatch would otherwise move the common mode far enough to push the input pair out of saturation.

The second stage is a pfet_01v8_lvt pair with nfet_01v8_lvt diode loads and a cross-coupled pair at 0.85 of the diode width, all 2 um long, which raises its gain while the diodes still set the common mode. It stays on through the whole period. The earlier design switched it off in CLK2 and pulled its outputs to VDD, and it then recovered with a time constant of about 40 ns inside a 49 ns window.

The preamplifier's output common mode is about 0.55 V to 0.66 V over the corners (comparator_extracted.md). An nmos latch pair is barely on there at ss_cold, and an nmos version of this latch, tried first on the same layout style, decided too slowly at ss_cold once the wiring of its outputs was extracted. The latch pair is therefore pmos (pfet_01v8_lvt, L = 0.35 um), whose gate sits about 1.1 V below the tail, and the tail is clocked by CLK1 directly, so the latch needs no clock inverter.

The SR latch's Y side has an nmos that holds Y low and a pmos that opens the Y pull-up while RST is high. The YB side has copies of both tied to VSS, RST's level in normal operation, so both NAND gates have the same stack and the same load.

## Bias currents

The currents below are set by IBIAS and the mirror ratios.

| branch | devices | current |
|---|---|---|
| IBIAS diode | BIAS_DIODE | 5 uA from the IBIAS pin |
| pmos reference | BIAS_MIRROR, BIASP_DIODE | 2.5 uA |
| load replica | REPLICA_SOURCE | 2.5 uA |
| first stage | TAIL1 | 10 uA, 5 uA per side |
| second stage | TAIL2 | 5 uA, 2.5 uA per side, always on |
| latch and logic | comparator_latch, comparator_decision, comparator_release | switching only |

The static total is 25 uA including IBIAS. The first stage runs at half the current of the earlier design. Its input-referred density rises by about the square root of two, but its bandwidth falls by about the same factor, so the integrated noise stays below the 90 uV target.

## Devices

Widths and lengths are per finger in um. Every finger is its own instance in the schematic, named NAME_k. Every nmos body is on VSS and every pmos body on VDD unless the table says otherwise. The top cell instantiates the subcircuits in the order below, which is also the order of the layout's rows from the bottom up.

### comparator_bias

| device | type | W/L | fingers | nets (D G S) | role |
|---|---|---|---|---|---|
| BIAS_DIODE | nfet_01v8 | 2/2 | 2 | IBIAS IBIAS VSS | diode for IBIAS |
| BIAS_MIRROR | nfet_01v8 | 2/2 | 1 | BIASP IBIAS VSS | half of IBIAS into the pmos reference |
| BIASP_DIODE | pfet_01v8 | 1/1 | 2 | BIASP BIASP VDD | pmos reference |
| TAIL1 | pfet_01v8 | 1/1 | 8 | TAIL1 BIASP VDD | first-stage tail |
| TAIL2 | pfet_01v8 | 1/1 | 4 | TAIL2 BIASP VDD | second-stage tail |
| REPLICA_SOURCE | pfet_01v8 | 1/1 | 2 | LOAD_GATE BIASP VDD | current of one load finger |
| REPLICA_DIODE | nfet_01v8 | 0.42/2 | 1 | LOAD_GATE LOAD_GATE REPLICA | sets the load's drain voltage below its gate |
| REPLICA_LOAD | nfet_01v8 | 0.42/12 | 1 | REPLICA LOAD_GATE VSS | copy of one load finger |

### comparator_first

| device | type | W/L | fingers | nets (D G S) | role |
|---|---|---|---|---|---|
| PAIR1P, PAIR1N | pfet_01v8_lvt | 5/1 | 16 each | FIRSTP INP TAIL1, FIRSTN INN TAIL1 | input pair, body on TAIL1 |
| PAIR1D | pfet_01v8_lvt | 5/1 | 2 | FIRSTP TAIL1 TAIL1 | end dummies of the pair, body on TAIL1 |
| BALANCE1 | pfet_01v8_lvt | 5/1 | 2 | FIRSTN TAIL1 TAIL1 | copy of the dummies on the other side, body on TAIL1 |
| LOAD1P, LOAD1N | nfet_01v8 | 0.42/12 | 2 each | FIRSTP LOAD_GATE VSS, FIRSTN LOAD_GATE VSS | triode loads |
| CAP1P, CAP1N | pfet_01v8 | 2/2 | 1 each | VDD FIRSTP VDD, VDD FIRSTN VDD | MOS capacitors that set the noise bandwidth |
| SHORT1 | nfet_01v8 | 1/0.15 | 2 | FIRSTP EQ FIRSTN | short of the first-stage outputs |

### comparator_second

| device | type | W/L | fingers | nets (D G S) | role |
|---|---|---|---|---|---|
| PAIR2P, PAIR2N | pfet_01v8_lvt | 2/1 | 2 each | PREAMPP FIRSTP TAIL2, PREAMPN FIRSTN TAIL2 | pair, body on TAIL2 |
| LOAD2P, LOAD2N | nfet_01v8_lvt | 0.5/2 | 2 each | PREAMPP PREAMPP VSS, PREAMPN PREAMPN VSS | diode loads |
| CROSS2P, CROSS2N | nfet_01v8_lvt | 0.85/2 | 1 each | PREAMPP PREAMPN VSS, PREAMPN PREAMPP VSS | cross-coupled loads |
| CAP2P, CAP2N | pfet_01v8 | 2/2 | 1 each | VDD PREAMPP VDD, VDD PREAMPN VDD | MOS capacitors |
| SHORT2 | nfet_01v8 | 1/0.15 | 2 | PREAMPP EQ PREAMPN | short of the preamplifier outputs |

### comparator_latch

| device | type | W/L | fingers | nets (D G S) | role |
|---|---|---|---|---|---|
| TAIL | pfet_01v8 | 1/0.15 | 4 | TAIL CLK1 VDD | clocked tail, on while CLK1 is low |
| PAIRP, PAIRN | pfet_01v8_lvt | 2/0.35 | 2 each | INNERP PREAMPP TAIL, INNERN PREAMPN TAIL | input pair |
| CROSSPP, CROSSPN | pfet_01v8 | 1/0.15 | 2 each | LATCHN LATCHP INNERP, LATCHP LATCHN INNERN | cross-coupled pmos |
| CROSSNP, CROSSNN | nfet_01v8 | 0.5/0.15 | 2 each | LATCHN LATCHP VSS, LATCHP LATCHN VSS | cross-coupled nmos |
| RESETP, RESETN | nfet_01v8 | 0.42/0.15 | 1 each | LATCHN CLK1 VSS, LATCHP CLK1 VSS | output reset |
| RESET_INNERP, RESET_INNERN | nfet_01v8 | 0.42/0.15 | 1 each | INNERP CLK1 VSS, INNERN CLK1 VSS | inner-node reset |

### comparator_decision and comparator_inv

| device | type | W/L | fingers | nets (D G S) | role |
|---|---|---|---|---|---|
| XBUFP, XBUFN (comparator_inv) | pfet_01v8, nfet_01v8 | 0.84/0.15, 0.42/0.15 | 2 each | SETB from LATCHP, RESETB from LATCHN | latch output inverters |
| Y_SET_P, Y_HOLD_P | pfet_01v8 | 0.84/0.15 | 2 each | Y SETB Y_PULL, Y YB Y_PULL | pull-up of the Y gate |
| Y_RST_P | pfet_01v8 | 0.84/0.15 | 2 | Y_PULL RST VDD | opens the Y pull-up during RST |
| Y_SET_N, Y_HOLD_N | nfet_01v8 | 0.84/0.15 | 1 each | Y SETB Y_STACK, Y_STACK YB VSS | pull-down of the Y gate |
| Y_RST_N | nfet_01v8 | 0.42/0.15 | 1 | Y RST VSS | holds Y low during RST |
| YB_RESET_P, YB_HOLD_P | pfet_01v8 | 0.84/0.15 | 2 each | YB RESETB YB_PULL, YB Y YB_PULL | pull-up of the YB gate |
| YB_TIE_P | pfet_01v8 | 0.84/0.15 | 2 | YB_PULL VSS VDD | copy of Y_RST_P, always on |
| YB_RESET_N, YB_HOLD_N | nfet_01v8 | 0.84/0.15 | 1 each | YB RESETB YB_STACK, YB_STACK Y VSS | pull-down of the YB gate |
| YB_TIE_N | nfet_01v8 | 0.42/0.15 | 1 | YB VSS VSS | copy of Y_RST_N, always off |

With RST high, Y is low whatever SETB is, and YB = NAND(RESETB, Y) is then high.

### comparator_release

| device | type | W/L | nets (D G S) | role |
|---|---|---|---|---|
| EQ_CLK_N | nfet_01v8 | 0.84/0.15 | EQ CLK1 EQ_STACK | clear path, top |
| EQ_SETP_N, EQ_RESETP_N | nfet_01v8 | 0.84/0.15 | EQ_STACK SETB EQ_SP, EQ_SP RESETB VSS | clear path, SETB over RESETB |
| EQ_RESETN_N, EQ_SETN_N | nfet_01v8 | 0.84/0.15 | EQ_STACK RESETB EQ_SN, EQ_SN SETB VSS | clear path, RESETB over SETB |
| EQ_HOLD_N | nfet_01v8 | 0.42/0.15 | EQ EQB VSS | holds EQ low |
| EQ_CLK_P, EQ_SET_P, EQ_RESET_P | pfet_01v8 | 0.84/0.15 | EQ_PULL CLK1, SETB or RESETB VDD | pull-up of EQ |
| EQ_HOLD_P | pfet_01v8 | 0.84/0.15 | EQ EQB EQ_PULL | pull-up of EQ while EQB is low |
| EQB_CLK_N, EQB_HOLD_N | nfet_01v8 | 0.42/0.15 | EQB CLK2 VSS, EQB EQ VSS | NOR pull-down |
| EQB_CLK_P, EQB_HOLD_P | pfet_01v8 | 0.84/0.15 | EQB_PULL CLK2 VDD, EQB EQ EQB_PULL | NOR pull-up |

## Layout

`make views` draws the layout from this schematic with `python -m gossamer_charge.blocks.comparator_layout`. The input pair becomes one differential pair cell (ABBA with its end dummies) and the pmos bias one current mirror cell with three outputs. Every other device becomes a transistor cell. Each subcircuit instance of the top cell gives an nmos row and a pmos row, bottom up in the order of the tables above.

The block is mirror-symmetric about a vertical axis. A device is placed opposite its image, the device whose nets are the mirror images of its own (FIRSTP and FIRSTN, LATCHP and LATCHN, SETB and RESETB, Y and YB, Y_PULL and YB_PULL), with drain and source in either order, and a gate on RST matched by one on VSS. The cell on the left is the exact mirror image of its partner on the right. Devices that are their own image, such as the shorting switches and the tails, sit on the axis. BALANCE1 has no image of its own, because its image is the pair's dummies, so it is split into two single fingers at the two ends of the pair's row.

Every pin reaches a met3 track in the channel next to its row through a via and a met2 stub. The tracks of the row below and of the row above a channel lie in separate parts, so stubs from the two rows never meet. A net in more than one part gets a met4 trunk near its pins, and its image gets the trunk at the mirrored place. A net that is its own image gets a trunk on each side. The nets are sorted into quiet nets (the input, the preamplifier and the bias), supplies, and switching nets (the clocks and every net that the latch and the logic drive). In each part of a channel, the quiet tracks and the switching tracks are kept apart by the supply tracks and a grounded met3 shield that spans the part. The ports are labelled on their met4 trunks at the bottom edge (INP, INN, IBIAS) or the top edge (the clocks, RST, Y, YB), and a p+ guard ring on VSS encloses the block.

On the extracted layout of commit d183b46 (the netlist that `signoff extract signoff/modulator_sky130.toml comparator` writes), every switching net but EQ and CLK1 couples 0.17 fF or less onto each preamplifier output, and LATCHP and LATCHN couple 0.09 fF to 0.10 fF onto both PREAMPP and PREAMPN. EQ (1.36 fF and 1.38 fF on the two outputs, 3.62 fF and 3.63 fF on the first-stage outputs) and CLK1 (0.95 fF on each) couple the most, and they move both sides together. Y, YB, SETB and RESETB couple nothing that the extraction reports onto the preamplifier. Three nets are not quite balanced, because the pair cell draws its INP bar below the row and its INN strap above it, over the drain columns: INN carries 35.5 fF of wiring against 33.1 fF on INP, FIRSTN 51.3 fF against 49.8 fF on FIRSTP, and PREAMPP 24.4 fF against 23.3 fF on PREAMPN. The nominal schematic has no offset, so the offsets of 0.1 mV to 0.7 mV that the threshold command finds on the extracted layout come from differences of this kind. They are static, so they give no memory.

## Sign-off rows

Each row is measured by `signoff run signoff/modulator_sky130.toml` on the extracted layout at tt, ss_cold and ff_hot. The decision and memory figures come from `.venv/bin/python -m gossamer_charge.measure.comparator`, which searches the flip threshold by bisection to 2 uV with ngspice transients. It finds the settled threshold first, then the threshold after two periods at 1 mV above and below it and after two at 10 mV, with the input stepping at every CLK1 and CLK2 rise. The decisions alternate 1 mV either side of the threshold in periodic operation, the middle of the two thresholds after 1 mV, because the first decision after RST starts from a preamplifier that was never shorted and sees a threshold 0.1 mV to 0.35 mV away from it.

| row | figure | limit |
|---|---|---|
| comparator_decision | slowest of four alternating decisions, CLK1 edge to Y or YB at VDD/2 | at most 4 ns |
| comparator_memory | threshold after +1 mV minus threshold after -1 mV | within +-20 uV |
| comparator_noise | input-referred noise, 1 kHz to 10 GHz | at most 90 uV |
| comparator_supply | VDD current plus IBIAS | at most 40 uA |
| comparator_trnoise | transient noise source (seeded trrandom) against .noise, 100 kHz to 200 MHz | within +-1 dB |
| comparator_kickback | largest differential disturbance on two 21 pF hold capacitors | at most 20 uV |

The measured values at each corner are in comparator_extracted.md, and the last sign-off run prints them.

The rows measure the nominal netlist only. Over mismatch, `signoff sim signoff/modulator_sky130.toml comparator_threshold --corner tt --samples 6 -j 3` on commit d183b46 (seeds 1 to 6 at tt) gave settled offsets from -3.78 mV to 0.63 mV, a memory from -7.8 uV to +7.8 uV after +-1 mV, at most 7.8 uV in magnitude after +-10 mV, and decisions within 1.14 ns to 1.18 ns. The memory over mismatch is therefore larger than the nominal one, which the 2 uV search cannot tell from zero, but stays within the row's 20 uV in these six samples. The threshold in periodic operation lies up to 0.33 mV from the settled one in these samples, which is why the decisions are centred on it.
