* Test case: one cap_cmim over the single-device area limit, beside the legal case
.include mim_legal.spice
.param side=93um

.subckt mim_oversized plus minus
xlegal plus minus mim_legal
xc2 plus minus cap_cmim w={side} l=93e-6 ; 8649 um2
.ends mim_oversized
