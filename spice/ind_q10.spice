* ind_q10: a lumped inductor with a Q of 10 at 5.2 GHz, outside the drawn core (hand-written): the
* combiner's shunt inductors L_S and the 2xLO trap's inductor.
* L_S in series with R_S = w L_S / Q, w = 2 pi 5.2 GHz, Q = 10: the specification's inductor with a
* Q of 10 at 5.2 GHz. The kit has no inductor model, so this is the model the macro and its
* extracted core both use.
* Ports: P (the combiner or trap node), M (the supply side or VSS).
.subckt ind_q10 P M lval=2.3n
.param rs_q10 = {2*3.14159265358979*5.2e9*lval/10}
L1 P mid {lval}
R1 mid M {rs_q10}
.ends ind_q10
