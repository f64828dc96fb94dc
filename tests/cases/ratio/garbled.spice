* Array cca_a2_b16_c16 with a line cut short
.subckt cca_a2_b16_c16 TOP_A TOP_B TOP_C BOT DUMMY
X0 TOP_A BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 TOP_A BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 TOP_B BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=160
X3 TOP_C BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=160
Cw0 BOT TOP_A 1.8e-14
Cw1 BOT TOP_B
Cw2 BOT TOP_C 1.4e-13
.ends cca_a2_b16_c16
