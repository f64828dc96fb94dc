* Group A is 150 fF and group B is 301.5 fF, 0.5 % above twice A
.subckt cca_plain TOP_A TOP_B BOT DUMMY
C1 TOP_A BOT 150f
C2 TOP_B BOT 301.5f
* Coupling to the other top plate and to the dummies must not count
Cw0 TOP_A TOP_B 4.2f
Cw1 TOP_B DUMMY 2.7f
Cw2 BOT DUMMY 11f
.ends cca_plain
