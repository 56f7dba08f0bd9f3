* ind_q10: the combiner's shunt inductor L_S as a lumped model, outside the drawn core (hand-written).
* L_S in series with R_S = w L_S / Q, w = 2 pi 5.2 GHz, Q = 10: the specification's inductor with a
* Q of 10 at 5.2 GHz. The kit has no inductor model, so this is the model the macro and its
* extracted core both use.
* Ports: P (the combiner node), M (the supply side).
.subckt ind_q10 P M lval=2.3n
.param rs_q10 = {2*3.14159265358979*5.2e9*lval/10}
L1 P mid {lval}
R1 mid M {rs_q10}
.ends ind_q10
