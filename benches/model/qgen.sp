model_qgen -- quadrature generator into its VGA loads
* ----------------------------------------------------------------------------
* qgen.sp -- generator outputs against the 50 ohm source for the model
* ----------------------------------------------------------------------------
* The generator drives the VGA pair and everything behind it, at code 0 with
* the swap straight and both polarities low. Ports 2 and 3 are 1 Gohm sense
* ports on its outputs.
.include model_head.inc
.include blocks_guess.inc
.include benches/model/loads.inc
.option warn=1

.param c0=1 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0 sw=0 pi=0 pq=0 me=0 mi=0 mq=0

xqgen  rfin qi qq 0  fq_qgen
vp1    rfin   0  dc 0 ac 1 portnum 1 z0 50
vp2    qi     0  dc 0 ac 1 portnum 2 z0 1e9
vp3    qq     0  dc 0 ac 1 portnum 3 z0 1e9
vp4    rfout  0  dc 0 ac 1 portnum 4 z0 50

.control
set wr_singlescale
set wr_vecnames
alterparam tc = $temp
reset
sp lin $&fpoints $&fstart $&fstop
rusage totiter
wrdata qgen.txt s_2_1 s_3_1 s_4_1 s_1_1
.endc
.end
