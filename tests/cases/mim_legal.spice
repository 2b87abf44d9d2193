* Test case: one cap_cmim within the single-device area limit
.subckt mim_legal plus minus
xc1 plus minus cap_cmim w=65.8u
+ l=65.8e-6 m=1
.ends mim_legal
