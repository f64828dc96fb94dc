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
XBIASN_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBIASN_2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIRN_1 BIASP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBIASP_1 BIASP BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL1_1 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL1_2 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL1_3 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL1_4 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL1_5 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL1_6 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL1_7 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL1_8 TAIL1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN1P_1 MIDP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1P_2 MIDP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1P_3 MIDP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1P_4 MIDP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1P_5 MIDP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1P_6 MIDP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1P_7 MIDP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1P_8 MIDP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1P_9 MIDP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1P_10 MIDP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1P_11 MIDP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1P_12 MIDP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1P_13 MIDP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1P_14 MIDP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1P_15 MIDP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1P_16 MIDP INP TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1N_1 MIDN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1N_2 MIDN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1N_3 MIDN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1N_4 MIDN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1N_5 MIDN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1N_6 MIDN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1N_7 MIDN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1N_8 MIDN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1N_9 MIDN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1N_10 MIDN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1N_11 MIDN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1N_12 MIDN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1N_13 MIDN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1N_14 MIDN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1N_15 MIDN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIN1N_16 MIDN INN TAIL1 TAIL1 sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLOAD1P_1 MIDP VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD1N_1 MIDN VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCAP1P_1 VDD MIDP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCAP1N_1 VDD MIDN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL2_1 TAIL2S BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL2_2 TAIL2S BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL2_3 TAIL2S BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL2_4 TAIL2S BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGATE2_1 TAIL2 CLK2 TAIL2S VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2P_1 OUTP MIDP TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN2P_2 OUTP MIDP TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN2N_1 OUTN MIDN TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN2N_2 OUTN MIDN TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOAD2P_1 OUTP OUTP FOOT2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLOAD2P_2 OUTP OUTP FOOT2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLOAD2N_1 OUTN OUTN FOOT2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLOAD2N_2 OUTN OUTN FOOT2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCROSS2P_1 OUTP OUTN FOOT2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XCROSS2N_1 OUTN OUTP FOOT2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XFOOT2_1 FOOT2 CLK2B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCAP2P_1 VDD OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCAP2N_1 VDD OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPULLP_1 OUTP CLK2B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPULLN_1 OUTN CLK2B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt comparator_latch INP INN CK OUTP OUTN VDD VSS
*.ipin INP
*.ipin INN
*.ipin CK
*.opin OUTP
*.opin OUTN
*.iopin VDD
*.iopin VSS
XTAILL_1 FOOTL CK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAILL_2 FOOTL CK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINLP_1 DIP INP FOOTL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINLP_2 DIP INP FOOTL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINLN_1 DIN INN FOOTL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINLN_2 DIN INN FOOTL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCRNP_1 OUTN OUTP DIP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCRNN_1 OUTP OUTN DIN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCRPP_1 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCRPN_1 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSOP_1 OUTN CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSON_1 OUTP CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSIP_1 DIP CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSIN_1 DIN CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt comparator_sr SB RB RST Y YB VDD VSS
*.ipin SB
*.ipin RB
*.ipin RST
*.opin Y
*.opin YB
*.iopin VDD
*.iopin VSS
XYPS_1 Y SB YRP VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYPB_1 Y YB YRP VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYPR_1 YRP RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYNS_1 Y SB YNM VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYNB_1 YNM YB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYNR_1 Y RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBPR_1 YB RB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBPY_1 YB Y VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBNR_1 YB RB BNM VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBNY_1 BNM Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt comparator_inv A Y VDD VSS
*.ipin A
*.opin Y
*.iopin VDD
*.iopin VSS
XP_1 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN_1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
XPRE INP INN CLK2 CLK2B IBIAS PREP PREN VDD VSS comparator_preamp
XLATCH PREP PREN CLK1B LATP LATN VDD VSS comparator_latch
XBUFP1 LATP LATPB VDD VSS comparator_inv
XBUFP2 LATPB RESETB VDD VSS comparator_inv
XBUFN1 LATN LATNB VDD VSS comparator_inv
XBUFN2 LATNB SETB VDD VSS comparator_inv
XSR SETB RESETB RST Y YB VDD VSS comparator_sr
XINV1 CLK1 CLK1B VDD VSS comparator_inv
XINV2 CLK2 CLK2B VDD VSS comparator_inv
.ends
