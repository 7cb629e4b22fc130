model_blocks -- bias arrays, swap switch and VGA pair with their loads at the 16 control currents
* ----------------------------------------------------------------------------
* blocks.sp -- control currents, VGA gains and S2D transfer for the model
* ----------------------------------------------------------------------------
* Each (code, swap) pair gets an operating point, which gives the currents
* that the arrays deliver through the swap switch into both control cores,
* and one S-parameter run, which gives both VGA gains and both S2D and balun
* transfers from that one operating point. Ports 1 and 2 drive the VGA
* inputs from 50 ohm through 100 pF, so the input voltage follows from their
* own S-parameters. Ports 3 and 4 are 1 Gohm ports on the VGA outputs: they
* sense the output voltage and, driven, act as current sources. The port
* impedances and the 100 pF are those that forquad/model.py reads them with.
.include model_head.inc
.include blocks_guess.inc
.include benches/model/loads.inc
.option warn=1

.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0 sw=0 pi=0 pq=0 me=0 mi=0 mq=0

* ports
vp1    drvi   0  dc 0 ac 1 portnum 1 z0 50
cdi    drvi   qi 100p
vp2    drvq   0  dc 0 ac 1 portnum 2 z0 50
cdq    drvq   qq 100p
vp3    outi   0  dc 0 ac 1 portnum 3 z0 1e9
vp4    outq   0  dc 0 ac 1 portnum 4 z0 1e9
vp5    rfout  0  dc 0 ac 1 portnum 5 z0 50

.control
set wr_singlescale
set wr_vecnames
alterparam tc = $temp

* the 16 currents, polarity low
foreach swap 0 1
  alterparam sw = $swap
  foreach pick 0 1 2 3 4 5 6 7
    foreach code 0 1 2 3 4 5 6 7
      let on = $pick = $code
      alterparam c$code = $&on
    end
    reset
    op
    rusage totiter
    * each control core takes the current of its two swap devices, one of them off
    let ictrli = abs(@n.xswap.xsai.nsg13_hv_pmos[ids]) + abs(@n.xswap.xsbi.nsg13_hv_pmos[ids])
    let ictrlq = abs(@n.xswap.xsaq.nsg13_hv_pmos[ids]) + abs(@n.xswap.xsbq.nsg13_hv_pmos[ids])
    echo "ctrli_{$pick}_{$swap} = $&ictrli" >> blocks_dc.txt
    echo "ctrlq_{$pick}_{$swap} = $&ictrlq" >> blocks_dc.txt
    destroy all
    sp lin $&fpoints $&fstart $&fstop
    rusage totiter
    set table = blocks_{$pick}_{$swap}.txt
    wrdata $table s_1_1 s_3_1 s_2_2 s_4_2 s_3_3 s_5_3 s_4_4 s_5_4
    destroy all
  end
end

* polarity high on both paths, code 0 with the swap straight
alterparam sw = 0
alterparam pi = 1
alterparam pq = 1
foreach code 0 1 2 3 4 5 6 7
  let on = 0 = $code
  alterparam c$code = $&on
end
reset
sp lin $&fpoints $&fstart $&fstop
rusage totiter
wrdata blocks_polarity.txt s_3_3 s_5_3 s_4_4 s_5_4
.endc
.end
