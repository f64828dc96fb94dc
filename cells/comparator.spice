* Comparator for the SKY130 modulator


.subckt comparator_preamp INP INN CLK2 CLK2B IBIAS OUTP OUTN VDD VSS
*.ipin INP
*.ipin INN
*.ipin CLK2
*.ipin CLK2B
*.ipin IBIAS
*.opin OUTP
*.opin OUTN
*.iopin VDD
*.iopin VSS

* Bias from IBIAS
XBIAS_DIODE_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBIAS_DIODE_2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBIAS_MIRROR BIASP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBIASP_DIODE_1 BIASP BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIASP_DIODE_2 BIASP BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate bias of the first-stage loads
XREPLICA_SOURCE_1 LOAD_GATE BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREPLICA_SOURCE_2 LOAD_GATE BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREPLICA_DIODE LOAD_GATE LOAD_GATE REPLICA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREPLICA_LOAD REPLICA LOAD_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* First stage
XTAIL1_1 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_2 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_3 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_4 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_5 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_6 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_7 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_8 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_9 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_10 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_11 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_12 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_13 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_14 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_15 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL1_16 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
XLOAD1P_1 FIRSTP LOAD_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD1P_2 FIRSTP LOAD_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD1P_3 FIRSTP LOAD_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD1P_4 FIRSTP LOAD_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD1N_1 FIRSTN LOAD_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD1N_2 FIRSTN LOAD_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD1N_3 FIRSTN LOAD_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD1N_4 FIRSTN LOAD_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCAP1P VDD FIRSTP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCAP1N VDD FIRSTN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Second stage, on while CLK2 is low
XTAIL2_1 SWITCH2 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL2_2 SWITCH2 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL2_3 SWITCH2 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL2_4 SWITCH2 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL2_5 SWITCH2 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL2_6 SWITCH2 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWITCH2 TAIL2 CLK2 SWITCH2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAIR2P_1 OUTP FIRSTP TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAIR2P_2 OUTP FIRSTP TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAIR2N_1 OUTN FIRSTN TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAIR2N_2 OUTN FIRSTN TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOAD2P_1 OUTP OUTP FOOT2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLOAD2P_2 OUTP OUTP FOOT2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLOAD2N_1 OUTN OUTN FOOT2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLOAD2N_2 OUTN OUTN FOOT2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCROSS2P OUTP OUTN FOOT2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.85 L=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XCROSS2N OUTN OUTP FOOT2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.85 L=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XFOOT2 FOOT2 CLK2B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCAP2P VDD OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCAP2N VDD OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Outputs held at VDD while CLK2 is high
XPULLP OUTP CLK2B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLN OUTN CLK2B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends


.subckt comparator_latch INP INN CLK OUTP OUTN VDD VSS
*.ipin INP
*.ipin INN
*.ipin CLK
*.opin OUTP
*.opin OUTN
*.iopin VDD
*.iopin VSS

* Evaluation while CLK is high
XTAIL_1 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAIL_2 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAIRP_1 INNERP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAIRP_2 INNERP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAIRN_1 INNERN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAIRN_2 INNERN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCROSSNP OUTN OUTP INNERP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCROSSNN OUTP OUTN INNERN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCROSSPP OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCROSSPN OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reset to VDD while CLK is low
XRESETP OUTN CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRESETN OUTP CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRESET_INNERP INNERP CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRESET_INNERN INNERN CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends


.subckt comparator_sr SETB RESETB RST Y YB VDD VSS
*.ipin SETB
*.ipin RESETB
*.ipin RST
*.opin Y
*.opin YB
*.iopin VDD
*.iopin VSS

* NAND of SETB and YB, forced low by RST
XY_SET_P Y SETB Y_PULL VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XY_HOLD_P Y YB Y_PULL VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XY_RST_P Y_PULL RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XY_SET_N Y SETB Y_STACK VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XY_HOLD_N Y_STACK YB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XY_RST_N Y RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NAND of RESETB and Y
XYB_RESET_P YB RESETB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYB_HOLD_P YB Y VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYB_RESET_N YB RESETB YB_STACK VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYB_HOLD_N YB_STACK Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends


.subckt comparator_inv A Y VDD VSS
*.ipin A
*.opin Y
*.iopin VDD
*.iopin VSS

* Inverter
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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

* Clock inversion
XCLK1_INV CLK1 CLK1B VDD VSS comparator_inv
XCLK2_INV CLK2 CLK2B VDD VSS comparator_inv

* Preamplifier and StrongARM latch
XPREAMP INP INN CLK2 CLK2B IBIAS PREAMPP PREAMPN VDD VSS comparator_preamp
XLATCH PREAMPP PREAMPN CLK1B LATCHP LATCHN VDD VSS comparator_latch

* Buffers that give both latch outputs the same load
XBUFP1 LATCHP LATCHP_B VDD VSS comparator_inv
XBUFP2 LATCHP_B RESETB VDD VSS comparator_inv
XBUFN1 LATCHN LATCHN_B VDD VSS comparator_inv
XBUFN2 LATCHN_B SETB VDD VSS comparator_inv

* Output hold
XSR SETB RESETB RST Y YB VDD VSS comparator_sr
.ends
