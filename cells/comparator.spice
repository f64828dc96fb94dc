* Comparator for the SKY130 modulator

.subckt comparator_bias IBIAS TAIL1 TAIL2 LOAD_GATE VDD VSS
*.ipin IBIAS
*.opin TAIL1
*.opin TAIL2
*.opin LOAD_GATE
*.iopin VDD
*.iopin VSS

* Bias from IBIAS
XBIAS_DIODE_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBIAS_DIODE_2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBIAS_MIRROR BIASP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBIASP_DIODE_1 BIASP BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIASP_DIODE_2 BIASP BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tail currents of both preamplifier stages
XTAIL1_1 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_2 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_3 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_4 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_5 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_6 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_7 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_8 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL2_1 TAIL2 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL2_2 TAIL2 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL2_3 TAIL2 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL2_4 TAIL2 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate bias of the first-stage loads
XREPLICA_SOURCE_1 LOAD_GATE BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREPLICA_SOURCE_2 LOAD_GATE BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREPLICA_DIODE LOAD_GATE LOAD_GATE REPLICA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREPLICA_LOAD REPLICA LOAD_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends


.subckt comparator_first INP INN TAIL1 LOAD_GATE EQ FIRSTP FIRSTN VDD VSS
*.ipin INP
*.ipin INN
*.ipin TAIL1
*.ipin LOAD_GATE
*.ipin EQ
*.opin FIRSTP
*.opin FIRSTN
*.iopin VDD
*.iopin VSS

* Input pair in its own n-well on TAIL1
XPAIR1P_1 FIRSTP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1P_2 FIRSTP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1P_3 FIRSTP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1P_4 FIRSTP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1P_5 FIRSTP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1P_6 FIRSTP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1P_7 FIRSTP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1P_8 FIRSTP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1P_9 FIRSTP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1P_10 FIRSTP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1P_11 FIRSTP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1P_12 FIRSTP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1P_13 FIRSTP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1P_14 FIRSTP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1P_15 FIRSTP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1P_16 FIRSTP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1N_1 FIRSTN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1N_2 FIRSTN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1N_3 FIRSTN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1N_4 FIRSTN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1N_5 FIRSTN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1N_6 FIRSTN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1N_7 FIRSTN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1N_8 FIRSTN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1N_9 FIRSTN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1N_10 FIRSTN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1N_11 FIRSTN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1N_12 FIRSTN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1N_13 FIRSTN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1N_14 FIRSTN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1N_15 FIRSTN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1N_16 FIRSTN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1D_1 FIRSTP TAIL1 TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAIR1D_2 FIRSTP TAIL1 TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBALANCE1_1 FIRSTN TAIL1 TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBALANCE1_2 FIRSTN TAIL1 TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Triode loads
XLOAD1P_1 FIRSTP LOAD_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD1P_2 FIRSTP LOAD_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD1N_1 FIRSTN LOAD_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD1N_2 FIRSTN LOAD_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bandwidth
XCAP1P VDD FIRSTP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCAP1N VDD FIRSTN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Outputs shorted from CLK2 until the latch has reset in the next CLK1 half
XSHORT1_1 FIRSTP EQ FIRSTN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSHORT1_2 FIRSTP EQ FIRSTN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends


.subckt comparator_second FIRSTP FIRSTN TAIL2 EQ OUTP OUTN VDD VSS
*.ipin FIRSTP
*.ipin FIRSTN
*.ipin TAIL2
*.ipin EQ
*.opin OUTP
*.opin OUTN
*.iopin VDD
*.iopin VSS

* Pair in its own n-well on TAIL2
XPAIR2P_1 OUTP FIRSTP TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAIR2P_2 OUTP FIRSTP TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAIR2N_1 OUTN FIRSTN TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAIR2N_2 OUTN FIRSTN TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Diode loads with cross-coupled devices for gain
XLOAD2P_1 OUTP OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLOAD2P_2 OUTP OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLOAD2N_1 OUTN OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLOAD2N_2 OUTN OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCROSS2P OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.85 L=2 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XCROSS2N OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.85 L=2 ad=0.2465 as=0.2465 pd=2.28 ps=2.28

* Bandwidth
XCAP2P VDD OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCAP2N VDD OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Outputs shorted together with the first stage's
XSHORT2_1 OUTP EQ OUTN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSHORT2_2 OUTP EQ OUTN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends


.subckt comparator_latch INP INN CLK1 OUTP OUTN VDD VSS
*.ipin INP
*.ipin INN
*.ipin CLK1
*.opin OUTP
*.opin OUTN
*.iopin VDD
*.iopin VSS

* Evaluation while CLK1 is low
* The pair is pmos, because the preamplifier's output common mode of about 0.6 V turns it well on.
XTAIL_1 TAIL CLK1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL_2 TAIL CLK1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL_3 TAIL CLK1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL_4 TAIL CLK1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAIRP_1 INNERP INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAIRP_2 INNERP INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAIRN_1 INNERN INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAIRN_2 INNERN INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCROSSPP_1 OUTN OUTP INNERP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCROSSPP_2 OUTN OUTP INNERP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCROSSPN_1 OUTP OUTN INNERN VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCROSSPN_2 OUTP OUTN INNERN VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCROSSNP_1 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCROSSNP_2 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCROSSNN_1 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCROSSNN_2 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Reset to VSS while CLK1 is high
XRESETP OUTN CLK1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRESETN OUTP CLK1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRESET_INNERP INNERP CLK1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRESET_INNERN INNERN CLK1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends


.subckt comparator_inv A Y VDD VSS
*.ipin A
*.opin Y
*.iopin VDD
*.iopin VSS

* Inverter
XP_1 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP_2 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN_1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_2 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends


.subckt comparator_decision LATCHP LATCHN RST SETB RESETB Y YB VDD VSS
*.ipin LATCHP
*.ipin LATCHN
*.ipin RST
*.opin SETB
*.opin RESETB
*.opin Y
*.opin YB
*.iopin VDD
*.iopin VSS

* Inverters that give both latch outputs the same load whatever Y holds
XBUFP LATCHP SETB VDD VSS comparator_inv
XBUFN LATCHN RESETB VDD VSS comparator_inv

* Y: NAND of SETB and YB, forced low by RST
XY_SET_P_1 Y SETB Y_PULL VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XY_SET_P_2 Y SETB Y_PULL VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XY_HOLD_P_1 Y YB Y_PULL VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XY_HOLD_P_2 Y YB Y_PULL VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XY_RST_P_1 Y_PULL RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XY_RST_P_2 Y_PULL RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XY_SET_N Y SETB Y_STACK VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XY_HOLD_N Y_STACK YB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XY_RST_N Y RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* YB: NAND of RESETB and Y, with tied copies of the RST devices so that both sides match
XYB_RESET_P_1 YB RESETB YB_PULL VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYB_RESET_P_2 YB RESETB YB_PULL VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYB_HOLD_P_1 YB Y YB_PULL VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYB_HOLD_P_2 YB Y YB_PULL VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYB_TIE_P_1 YB_PULL VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYB_TIE_P_2 YB_PULL VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYB_RESET_N YB RESETB YB_STACK VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYB_HOLD_N YB_STACK Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYB_TIE_N YB VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends


.subckt comparator_release CLK1 CLK2 SETB RESETB EQ VDD VSS
*.ipin CLK1
*.ipin CLK2
*.ipin SETB
*.ipin RESETB
*.opin EQ
*.iopin VDD
*.iopin VSS

* EQ: set while CLK2 is high, cleared once CLK1 is high and the latch has reset (SETB and RESETB high)
XEQ_CLK_N EQ CLK1 EQ_STACK VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEQ_SETP_N EQ_STACK SETB EQ_SP VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEQ_RESETP_N EQ_SP RESETB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEQ_RESETN_N EQ_STACK RESETB EQ_SN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEQ_SETN_N EQ_SN SETB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEQ_HOLD_N EQ EQB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEQ_CLK_P EQ_PULL CLK1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEQ_SET_P EQ_PULL SETB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEQ_RESET_P EQ_PULL RESETB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEQ_HOLD_P EQ EQB EQ_PULL VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* EQB: NOR of CLK2 and EQ
XEQB_CLK_N EQB CLK2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEQB_HOLD_N EQB EQ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEQB_CLK_P EQB_PULL CLK2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEQB_HOLD_P EQB EQ EQB_PULL VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends


.subckt comparator INP INN CLK1 CLK2 RST IBIAS Y YB VDD VSS
*.ipin INP
*.ipin INN
*.ipin CLK1
*.ipin CLK2
*.ipin RST
*.ipin IBIAS
*.opin Y
*.opin YB
*.iopin VDD
*.iopin VSS

* Bias, preamplifier, StrongARM latch, SR latch and the release of the shorts, from the bottom of the layout up
XBIAS IBIAS TAIL1 TAIL2 LOAD_GATE VDD VSS comparator_bias
XFIRST INP INN TAIL1 LOAD_GATE EQ FIRSTP FIRSTN VDD VSS comparator_first
XSECOND FIRSTP FIRSTN TAIL2 EQ PREAMPP PREAMPN VDD VSS comparator_second
XLATCH PREAMPP PREAMPN CLK1 LATCHP LATCHN VDD VSS comparator_latch
XDECISION LATCHP LATCHN RST SETB RESETB Y YB VDD VSS comparator_decision
XRELEASE CLK1 CLK2 SETB RESETB EQ VDD VSS comparator_release
.ends
