# Comparator design

The comparator decides the sign of the differential voltage on the second hold capacitors once per CLK period. It contains a two-stage preamplifier, a StrongARM latch, a pair of buffers on each latch output, and an SR latch that holds Y and YB for the DAC switches and the output. The schematic is cells/comparator.spice, and it is the reference that LVS compares the layout against. It holds 129 kit transistors and no other element. Its measured figures are in comparator_schematic.md, which `python studies/comparator.py` writes, and on the extracted layout in comparator_extracted.md, which `python studies/comparator.py --extracted` writes. `make views` draws the layout from this schematic, and signoff/modulator_sky130.toml signs it off.

## Ports

| port | direction | description |
|---|---|---|
| INP, INN | input | differential input, common mode VCM = 0.7 V |
| CLK1 | input | first half of CLK: preamplifier settles, latch is reset |
| CLK2 | input | second half of CLK: the second preamplifier stage is off |
| RST | input | reset, active high: Y is held low and YB high |
| IBIAS | input | 5 uA sunk into an nmos diode |
| Y, YB | output | decision, Y high when INP is above INN |
| VDD, VSS | supply | 1.8 V and ground |

## Operation

While CLK1 is high, both preamplifier stages are on and the StrongARM latch holds both of its outputs at VDD, so the SR latch keeps the previous decision. The latch is clocked by CLK1 inverted inside the block. It starts to evaluate at the falling edge of CLK1, while the second stage is still driving it, and the winning side pulls its output low, which sets or resets the SR latch through two inverters. When CLK2 rises, the second stage's tail and loads are switched off and its outputs are pulled to VDD. The latch therefore finishes a slow decision with both inputs fully on instead of losing its drive. The second stage comes back on when CLK2 falls, one CLK1 half and one dead time (about 50 ns) before the next decision.

The first stage is continuous. Its pfet_01v8_lvt pair sits in a body-tied n-well, so the tail keeps the headroom that the design study found. The loads are long nmos devices in triode. Their common gate, LOAD_GATE, comes from a replica of one load finger that carries the same current as each load finger, stacked under a diode, so the first stage's output common mode follows the replica across corners and supply. Note that a load run close to saturation gives more gain, but then a small current mismatch moves the common mode far enough to push the input pair out of saturation. The replica diode is therefore sized to keep each load's drain at about half of its saturation voltage.

The second stage is a pfet_01v8_lvt pair with nfet_01v8_lvt diode loads and a cross-coupled pair at 0.85 of the diode width, which raises its gain while the diodes still set the common mode. That common mode, which comparator_schematic.md lists, keeps the latch's nfet_01v8_lvt input pair well on at every corner.

## Bias currents

The currents below are set by IBIAS and the mirror ratios. The measured supply current is in comparator_schematic.md.

| branch | devices | current |
|---|---|---|
| IBIAS diode | BIAS_DIODE | 5 uA from the IBIAS pin |
| pmos reference | BIAS_MIRROR, BIASP_DIODE | 2.5 uA |
| load replica | REPLICA_SOURCE | 2.5 uA |
| first stage | TAIL1 | 20 uA, 10 uA per side |
| second stage | TAIL2 | 7.5 uA while CLK2 is low, none while it is high |
| latch and logic | comparator_latch, comparator_sr, comparator_inv | switching only |

By these ratios the preamplifier averages about 29 uA, because the second stage is on for about 53 % of each period (51.8 ns of 97.66 ns with 1.5 ns dead times).

## Devices

Widths and lengths are per finger in um. Every finger is its own instance in the schematic, named NAME_k. Every nmos body is on VSS and every pmos body on VDD unless the table says otherwise.

### comparator_preamp

| device | type | W/L | fingers | nets (D G S) | role |
|---|---|---|---|---|---|
| BIAS_DIODE | nfet_01v8 | 2/2 | 2 | IBIAS IBIAS VSS | diode for IBIAS |
| BIAS_MIRROR | nfet_01v8 | 2/2 | 1 | BIASP IBIAS VSS | half of IBIAS into the pmos reference |
| BIASP_DIODE | pfet_01v8 | 1/1 | 2 | BIASP BIASP VDD | pmos reference |
| REPLICA_SOURCE | pfet_01v8 | 1/1 | 2 | LOAD_GATE BIASP VDD | current of one load finger |
| REPLICA_DIODE | nfet_01v8 | 0.42/2 | 1 | LOAD_GATE LOAD_GATE REPLICA | sets the load's drain voltage below its gate |
| REPLICA_LOAD | nfet_01v8 | 0.42/12 | 1 | REPLICA LOAD_GATE VSS | copy of one load finger |
| TAIL1 | pfet_01v8 | 1/1 | 16 | TAIL1 BIASP VDD | first-stage tail |
| PAIR1P, PAIR1N | pfet_01v8_lvt | 5/1 | 16 each | FIRSTP INP TAIL1, FIRSTN INN TAIL1 | input pair, body on TAIL1 |
| PAIR1D | pfet_01v8_lvt | 5/1 | 2 | FIRSTP TAIL1 TAIL1 | end dummies of the pair, body on TAIL1 |
| BALANCE1 | pfet_01v8_lvt | 5/1 | 2 | FIRSTN TAIL1 TAIL1 | copy of the dummies on the other side, body on TAIL1 |
| LOAD1P, LOAD1N | nfet_01v8 | 0.42/12 | 4 each | FIRSTP LOAD_GATE VSS, FIRSTN LOAD_GATE VSS | triode loads |
| CAP1P, CAP1N | pfet_01v8 | 2/2 | 1 each | VDD FIRSTP VDD, VDD FIRSTN VDD | MOS capacitors that set the noise bandwidth |
| TAIL2 | pfet_01v8 | 1/1 | 6 | SWITCH2 BIASP VDD | second-stage tail |
| SWITCH2 | pfet_01v8 | 1/0.15 | 1 | TAIL2 CLK2 SWITCH2 | tail switch, open while CLK2 is high |
| PAIR2P, PAIR2N | pfet_01v8_lvt | 2/1 | 2 each | OUTP FIRSTP TAIL2, OUTN FIRSTN TAIL2 | second-stage pair, body on TAIL2 |
| LOAD2P, LOAD2N | nfet_01v8_lvt | 0.5/1 | 2 each | OUTP OUTP FOOT2, OUTN OUTN FOOT2 | diode loads |
| CROSS2P, CROSS2N | nfet_01v8_lvt | 0.85/1 | 1 each | OUTP OUTN FOOT2, OUTN OUTP FOOT2 | cross-coupled loads |
| FOOT2 | nfet_01v8 | 1/0.15 | 1 | FOOT2 CLK2B VSS | load switch, open while CLK2 is high |
| CAP2P, CAP2N | pfet_01v8 | 2/2 | 1 each | VDD OUTP VDD, VDD OUTN VDD | MOS capacitors that limit the second stage's noise bandwidth |
| PULLP, PULLN | pfet_01v8 | 0.42/0.15 | 1 each | OUTP CLK2B VDD, OUTN CLK2B VDD | pull the outputs to VDD while CLK2 is high |

### comparator_latch

| device | type | W/L | fingers | nets (D G S) | role |
|---|---|---|---|---|---|
| TAIL | nfet_01v8 | 1/0.15 | 2 | TAIL CLK VSS | clocked tail |
| PAIRP, PAIRN | nfet_01v8_lvt | 1/0.15 | 2 each | INNERP INP TAIL, INNERN INN TAIL | input pair |
| CROSSNP, CROSSNN | nfet_01v8 | 1/0.15 | 1 each | OUTN OUTP INNERP, OUTP OUTN INNERN | cross-coupled nmos |
| CROSSPP, CROSSPN | pfet_01v8 | 1/0.15 | 1 each | OUTN OUTP VDD, OUTP OUTN VDD | cross-coupled pmos |
| RESETP, RESETN | pfet_01v8 | 0.42/0.15 | 1 each | OUTN CLK VDD, OUTP CLK VDD | output reset |
| RESET_INNERP, RESET_INNERN | pfet_01v8 | 0.42/0.15 | 1 each | INNERP CLK VDD, INNERN CLK VDD | inner-node reset |

### comparator_sr and comparator_inv

| device | type | W/L | nets (D G S) | role |
|---|---|---|---|---|
| Y_SET_P, Y_HOLD_P | pfet_01v8 | 0.84/0.15 | Y SETB Y_PULL, Y YB Y_PULL | pull-up of the Y gate |
| Y_RST_P | pfet_01v8 | 0.84/0.15 | Y_PULL RST VDD | opens the Y pull-up during RST |
| Y_SET_N, Y_HOLD_N | nfet_01v8 | 0.84/0.15 | Y SETB Y_STACK, Y_STACK YB VSS | pull-down of the Y gate |
| Y_RST_N | nfet_01v8 | 0.42/0.15 | Y RST VSS | holds Y low during RST |
| YB_RESET_P, YB_HOLD_P | pfet_01v8 | 0.84/0.15 | YB RESETB VDD, YB Y VDD | pull-up of the YB gate |
| YB_RESET_N, YB_HOLD_N | nfet_01v8 | 0.84/0.15 | YB RESETB YB_STACK, YB_STACK Y VSS | pull-down of the YB gate |
| P (comparator_inv) | pfet_01v8 | 0.84/0.15 | Y A VDD | inverter |
| N (comparator_inv) | nfet_01v8 | 0.42/0.15 | Y A VSS | inverter |

The top cell uses comparator_inv six times: XCLK1_INV and XCLK2_INV make CLK1B and CLK2B, and XBUFP1, XBUFP2, XBUFN1 and XBUFN2 carry LATCHP to RESETB and LATCHN to SETB. With RST high, Y is low whatever SETB is, and YB = NAND(RESETB, Y) is then high.

## Pairs and mirrors for the layout

The devices below are meant for the differential pair and current mirror primitives. The comparator layout generator (`python -m gossamer_charge.blocks.comparator_layout`) finds them by these names and draws every other device as a single transistor.

| group | primitive | devices | notes |
|---|---|---|---|
| input pair | differential pair, 16 fingers per side, ABBA | PAIR1P (A), PAIR1N (B), PAIR1D (end dummies) | BULK is TAIL1 |
| pmos bias | current mirror, reference 2 fingers, outputs 2, 16 and 6 | BIASP_DIODE, REPLICA_SOURCE, TAIL1, TAIL2 | ratios 1, 8 and 3 |
| first-stage loads and replica | single transistors, placed side by side | LOAD1P, LOAD1N, REPLICA_LOAD | same finger, gates on LOAD_GATE |
| nmos bias | single transistors, placed side by side | BIAS_DIODE, BIAS_MIRROR | ratio 1/2, which the mirror primitive cannot draw |
| second-stage pair | single transistors, placed side by side | PAIR2P, PAIR2N | no dummies, see below |
| second-stage loads | single transistors, placed side by side | LOAD2P, LOAD2N, CROSS2P, CROSS2N | |
| latch pair | single transistors, placed side by side | PAIRP, PAIRN | no dummies, see below |
| latch cross-coupled pairs | single transistors | CROSSNP, CROSSNN, CROSSPP, CROSSPN | |

The differential pair primitive puts both end dummies on the drain of device A, with gate and source on BULK. At ff_hot those dummies leak from TAIL1 into FIRSTP and add drain capacitance to that side only, which is enough to move the decision threshold by more than a 10 uV input. BALANCE1 puts an equal pair of off devices on FIRSTN to cancel both, so you should place it next to the input pair and keep its fingers the same. The second-stage pair and the latch pair drive or are the latch's input nodes, where the same imbalance would be amplified, so they are drawn as single transistors without dummies.

The two outputs of the StrongARM latch must see the same load. A NAND input's capacitance depends on the state of its gate, so the latch drove the SR latch directly only with a large offset. The two inverters on each side keep the loads equal, because both first inverters sit in the same state while the latch is reset.

## Layout

`make views` draws the layout from this schematic with the comparator layout generator. The input pair becomes one ABBA differential pair with its end dummies, the pmos bias becomes one current mirror with three outputs, and every other device is a transistor cell. The cells sit in nmos and pmos rows, and each pair of nets whose names differ only in P and N (FIRSTP and FIRSTN, LATCHP and LATCHN, INP and INN) gets tracks and trunks of the same reach side by side. A p+ ring on VSS guards the whole block. The layout is 15,536 um2 and passes drc, lvs, pex and lef in `signoff run signoff/modulator_sky130.toml`.

On the extracted layout (`python studies/comparator.py --extracted`), noise, gain, offset spread and the trnoise agreement meet their targets, but two targets are missed:

- Every 10 uV decision comes out positive at every corner, so the decision time cannot be measured. The channel routing leaves the two sides of the latch and of the second stage with unequal wiring (the stubs and the cells' positions in their rows differ, even where the tracks match), and the latch's resulting offset is larger than the 0.7 mV that the preamplifier's 37 dB hides from a 10 uV input. The differential kickback is 0.68 mV for the same reason. The fix is a mirror-symmetric placement of the latch and the second stage with matched wiring, which the generator does not draw yet.
- VDD plus IBIAS averages 44.6 uA to 46.5 uA against the 40 uA budget, because the latch and the logic now switch the wiring capacitance as well.

The wiring also lowers the preamplifier's bandwidth from 11.6 MHz to about 3.9 MHz at tt, which lowers its integrated noise but slows its tracking of the filter output. The loop-level effect is not simulated yet.
