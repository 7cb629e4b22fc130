* ----------------------------------------------------------------------------
* fq_ind.sp -- lumped spiral inductor, Q 12 at 14.5 GHz
* ----------------------------------------------------------------------------
* The kit has no inductor model. A top-metal spiral has a DC resistance of
* about 1 ohm per nH, and the rest of its loss (skin and substrate currents)
* grows with frequency, so the loss at 14.5 GHz is a resistor across the coil.
* rp is solved for Q = 12 at 14.5 GHz exactly, with rdc in series.

.subckt fq_ind PLUS MINUS l=1n
.param rdc = {1e9*l}
.param xl  = {2*3.14159265*14.5e9*l}
.param qa  = {xl - 12*rdc}
.param rp  = {(12*xl*xl + sqrt(144*xl**4 + 48*qa*rdc*xl*xl))/(2*qa)}
L1 PLUS mid   {l}
R1 mid  MINUS {rdc}
R2 PLUS mid   {rp}
.ends fq_ind
