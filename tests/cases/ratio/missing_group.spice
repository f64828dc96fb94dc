* Array cca_a2_b16_c16 without group C
.subckt cca_a2_b16_c16 TOP_A TOP_B BOT DUMMY
X0 TOP_A BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 TOP_A BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 TOP_B BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=160
X3 DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 BOT TOP_A 1.8e-14
Cw1 BOT TOP_B 1.4e-13
.ends cca_a2_b16_c16
