* ----------------------------------------------------------------------------
* fq_ind.sp -- lumped spiral inductor, Q 12 at 14.5 GHz
* ----------------------------------------------------------------------------
* The kit has no inductor model, so each coil is L with the series loss that
* gives Q = 12 at 14.5 GHz. Every inductor of the macro is an instance of this.

.subckt fq_ind PLUS MINUS l=1n
.param rs = {2*3.14159265*14.5e9*l/12}
L1 PLUS mid {l}
R1 mid  MINUS {rs}
.ends fq_ind
