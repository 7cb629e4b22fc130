fq_qgen S-parameters and quadrature balance against load
* ----------------------------------------------------------------------------
* fq_qgen_sparam.sp -- quadrature generator against VGA input load
* ----------------------------------------------------------------------------
.option warn=1

* -------- source and device -------------------------------------------------
vsrc    src   0     dc 0 ac 1
rsrc    src   RFIN  50
xwin    RFIN  0     cparasitic c=15f             $ pin wire
xdut    RFIN  QI    QQ    0    fq_qgen

* -------- VGA input stand-ins -----------------------------------------------
* Re + re of each VGA input as a resistor, its 3.29 nH emitter choke of
* fq_vga_lc, and the wire load of fq_core.
rli     QI    0     50
rlq     QQ    0     50
xchi    QI    0     fq_ind   l=3.29n
xchq    QQ    0     fq_ind   l=3.29n
xwqi    QI    0     cparasitic c=15f
xwqq    QQ    0     cparasitic c=15f

.control
set noaskquit
set wr_singlescale
save RFIN QI QQ

foreach rl 50 47 53 42.5 57
  alter rli = $rl
  alter rlq = $rl
  ac lin 41 13.5e9 15.5e9

  let ratio   = v(QQ)/v(QI)
  let amp     = db(ratio)
  let quad    = 180/pi*cph(ratio) - 90
  let s11     = db(2*v(RFIN) - 1)
  let gi      = db(v(QI)/v(RFIN))
  let gq      = db(v(QQ)/v(RFIN))
  let ampmax  = vecmax(abs(amp))
  let quadmax = vecmax(abs(quad))
  let rlmin   = -vecmax(s11)
  let gimin   = vecmin(gi)
  let gimax   = vecmax(gi)
  let gqmin   = vecmin(gq)
  let gqmax   = vecmax(gq)
  let ampmid  = amp[20]
  let quadmid = quad[20]
  let gmid    = gi[20]
  let s21i    = db(2*v(QI)*sqrt(50/$rl))
  let s21q    = db(2*v(QQ)*sqrt(50/$rl))
  let s21imid = s21i[20]
  let s21qmid = s21q[20]

  set tag = "$rl"
  if $rl = 42.5
    set tag = "42p5"
  end
  echo "qgen_amp_imb_db_$tag = $&ampmax"
  echo "qgen_quad_err_deg_$tag = $&quadmax"
  echo "qgen_return_loss_db_$tag = $&rlmin"
  echo "qgen_gain_i_min_db_$tag = $&gimin"
  echo "qgen_gain_i_max_db_$tag = $&gimax"
  echo "qgen_gain_q_min_db_$tag = $&gqmin"
  echo "qgen_gain_q_max_db_$tag = $&gqmax"
  echo "qgen_amp_14g5_db_$tag = $&ampmid"
  echo "qgen_quad_14g5_deg_$tag = $&quadmid"
  echo "qgen_gain_i_14g5_db_$tag = $&gmid"
  echo "qgen_s21_i_14g5_db_$tag = $&s21imid"
  echo "qgen_s21_q_14g5_db_$tag = $&s21qmid"
  destroy all
end
.endc
.end
