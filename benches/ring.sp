Ring oscillator with its eight phase buffers and their loads

.option method=trap
.include $ROOT/cells/tdc.sp

* SUPPLIES
* The ring and the TDC with the divider have supplies of their own, so that the ring's power and that
* of the buffers with their PHY loads can be read apart.
vdd vdd 0 {vdd}
vring vdd_ring 0 {vdd}
vlogic vdd_logic 0 {vdd}

* STIMULUS
* An ideal sink stands in for the band and fine DACs at the istarve port, which is why no row uses
* this bench. With law = 1 it runs one transient at idac and prints f_mhz, istarve_v and vbn_v, for
* the ring's frequency against its starve current (--at law=1 --at idac=0.25m,0.3m,...). law = 2
* also steps idac by 4 % at 60 ns and prints the starve node's time constant as tau_ns. Its time
* steps are twice as long, so its f_mhz may read about 1 % low. A nonzero ifix skips the search for
* the 800 MHz current and runs the last section at ifix, for mismatch samples at a current found
* once without mismatch.
.param idac=0.5m law=0 ifix=0
.csparam law={law}
.csparam idac={idac}
.csparam ifix={ifix}
idac istarve 0 PULSE({idac} {idac} 0 100p 100p 1 2)
xenable vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* RING
xring vdd_ring 0 en istarve vbn r0 r1 r2 r3 r4 r5 r6 r7 dco_ring
cdac istarve 0 1p      $ DAC output drains and wire
cvbn vbn 0 20f         $ wire to the TDC

* PHASE BUFFERS
xbuf0 vdd 0 r0 p0 phase_buf
xbuf1 vdd 0 r1 p1 phase_buf
xbuf2 vdd 0 r2 p2 phase_buf
xbuf3 vdd 0 r3 p3 phase_buf
xbuf4 vdd 0 r4 p4 phase_buf
xbuf5 vdd 0 r5 p5 phase_buf
xbuf6 vdd 0 r6 p6 phase_buf
xbuf7 vdd 0 r7 p7 phase_buf

* PHASE LOADS
* Each phase drives the PHY strobe driver behind 50 fF of wire, and the TDC's two flop inputs and one
* divider clock input, real or dummy, behind 15 fF.
cphy0 p0 0 50f
cphy1 p1 0 50f
cphy2 p2 0 50f
cphy3 p3 0 50f
cphy4 p4 0 50f
cphy5 p5 0 50f
cphy6 p6 0 50f
cphy7 p7 0 50f
xstrobe0 p0 0 0 vdd vdd strobe0 sky130_fd_sc_hd__clkbuf_16
xstrobe1 p1 0 0 vdd vdd strobe1 sky130_fd_sc_hd__clkbuf_16
xstrobe2 p2 0 0 vdd vdd strobe2 sky130_fd_sc_hd__clkbuf_16
xstrobe3 p3 0 0 vdd vdd strobe3 sky130_fd_sc_hd__clkbuf_16
xstrobe4 p4 0 0 vdd vdd strobe4 sky130_fd_sc_hd__clkbuf_16
xstrobe5 p5 0 0 vdd vdd strobe5 sky130_fd_sc_hd__clkbuf_16
xstrobe6 p6 0 0 vdd vdd strobe6 sky130_fd_sc_hd__clkbuf_16
xstrobe7 p7 0 0 vdd vdd strobe7 sky130_fd_sc_hd__clkbuf_16
cwire0 p0 0 15f
cwire1 p1 0 15f
cwire2 p2 0 15f
cwire3 p3 0 15f
cwire4 p4 0 15f
cwire5 p5 0 15f
cwire6 p6 0 15f
cwire7 p7 0 15f

* DIVIDER
* N = 16 (nsel = 2)
xdiv2 vdd_logic 0 p0 d2 d2b div_tspc2
xdiv68 vdd_logic 0 d2 p4 vdd_logic 0 s3 s2 s1 s0 s43 s42 s41 s40 fb k4 div_mod68
cfb fb 0 40f           $ DAC latch enables

* TDC
* The reference is held low, so the flops keep their precharged input load and no sample disturbs
* the phases while they are measured. The split delay's replica loads istarve and vbn.
xrefk 0 0 0 vdd_logic vdd_logic ref sky130_fd_sc_hd__clkbuf_4
xtdc vdd_logic 0 ref istarve vbn p0 p1 p2 p3 p4 p5 p6 p7 s3 s2 s1 s0 s43 s42 s41 s40
+ q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tdc

* START
* The operating point is solved with r0 held low, which kicks the ring out of its mid-rail point.
.ic v(r0)=0

.save v(vdd) v(istarve) v(vbn) v(r0) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) i(vring) i(vdd)

.control
* Crossings are measured from 15 ns on, after the ring has settled, over 16 whole cycles of p0.
* Intermediate measurements go to /dev/null because every line of the form "name = number" in the
* log is read as a figure. Each tran starts a new plot, so every section finds its own half-supply
* level.

if law > 0

  * LAW POINT
  * The step is 1/50 of the period that a rough law, 1.7 GHz at 1 mA to the power 0.8, gives at
  * idac. That law runs fast by up to 1.8 times at every corner, so there are always 50 steps or more
  * a cycle, and the run holds 16 cycles after 15 ns.
  let fguess = 1.7e9*(idac/1m)^0.8
  let tstep = 1/(50*fguess)
  let tstop = 17n + 16*2/fguess
  if law > 1
    let tstep = 2*tstep
    let tstop = 170n
    let ihigh = 1.04*idac
    alter @idac[pulse] = [ $&idac $&ihigh 60n 100p 100p 1 2 ]
  end
  tran $&tstep $&tstop 0 $&tstep
  meas tran vsup avg v(vdd) from=1n to=2n > /dev/null
  let half = vsup/2
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when v(p0)=$&half rise=1 td=15n > /dev/null
  meas tran tlast when v(p0)=$&half rise=17 td=15n > /dev/null
  if (tfirst lt 0) | (tlast le tfirst)
    echo "error: no 16 cycles of p0 after 15 ns"
    quit 1
  end
  let period = (tlast - tfirst)/16
  let f_mhz = 1/period/1e6
  meas tran vstarve avg v(istarve) from=$&tfirst to=$&tlast > /dev/null
  meas tran vnbias avg v(vbn) from=$&tfirst to=$&tlast > /dev/null
  let istarve_v = vstarve
  let vbn_v = vnbias
  print f_mhz istarve_v vbn_v

  * STARVE NODE POLE
  * istarve is averaged over each period after the step, and tau is the time at which that average
  * has covered 63.2 % of its move, taken from the last 10 ns of a 110 ns wait (5 tau at 20 ns).
  if law > 1
    meas tran vbefore avg v(istarve) from=50n to=60n > /dev/null
    meas tran vafter avg v(istarve) from=160n to=170n > /dev/null
    let target = vbefore + 0.632*(vafter - vbefore)
    let tau_ns = -1
    let tprevious = 60n
    let vprevious = vbefore
    let tstart = 60n
    while (tstart + period le 160n) & (tau_ns lt 0)
      let tend = tstart + period
      meas tran vwindow avg v(istarve) from=$&tstart to=$&tend > /dev/null
      let tmiddle = tstart + period/2
      if vwindow le target
        let tau_ns = 1e9*(tprevious + (tmiddle - tprevious)*(vprevious - target)/(vprevious - vwindow) - 60n)
      end
      let tprevious = tmiddle
      let vprevious = vwindow
      let tstart = tend
    end
    if tau_ns lt 0
      echo "error: istarve did not settle after the step"
      quit 1
    end
    print tau_ns
  end

else

  if ifix gt 0
    let i800 = ifix
  else

    * LOW CURRENT, 50 STEPS A CYCLE
    alterparam idac = 0.28m
    reset
    tran 40p 60n 0 40p
    meas tran vsup avg v(vdd) from=1n to=2n > /dev/null
    let half = vsup/2
    let tfirst = -1
    let tlast = -1
    meas tran tfirst when v(p0)=$&half rise=1 td=15n > /dev/null
    meas tran tlast when v(p0)=$&half rise=17 td=15n > /dev/null
    if (tfirst lt 0) | (tlast le tfirst)
      echo "error: no 16 cycles of p0 at 0.28 mA"
      quit 1
    end
    let f_low_mhz = 16/(tlast - tfirst)/1e6
    print f_low_mhz
    set f_low = "$&f_low_mhz"

    * HIGH CURRENT, 50 STEPS A CYCLE
    alterparam idac = 0.66m
    reset
    tran 20p 38n 0 20p
    meas tran vsup avg v(vdd) from=1n to=2n > /dev/null
    let half = vsup/2
    let tfirst = -1
    let tlast = -1
    meas tran tfirst when v(p0)=$&half rise=1 td=15n > /dev/null
    meas tran tlast when v(p0)=$&half rise=17 td=15n > /dev/null
    if (tfirst lt 0) | (tlast le tfirst)
      echo "error: no 16 cycles of p0 at 0.66 mA"
      quit 1
    end
    let f_high_mhz = 16/(tlast - tfirst)/1e6
    print f_high_mhz
    set f_high = "$&f_high_mhz"

    * MID CURRENT, 50 STEPS A CYCLE
    alterparam idac = 0.5m
    reset
    tran 25p 40n 0 25p
    meas tran vsup avg v(vdd) from=1n to=2n > /dev/null
    let half = vsup/2
    let tfirst = -1
    let tlast = -1
    meas tran tfirst when v(p0)=$&half rise=1 td=15n > /dev/null
    meas tran tlast when v(p0)=$&half rise=17 td=15n > /dev/null
    if (tfirst lt 0) | (tlast le tfirst)
      echo "error: no 16 cycles of p0 at 0.5 mA"
      quit 1
    end
    let f_mid_mhz = 16/(tlast - tfirst)/1e6
    print f_mid_mhz
    set f_mid = "$&f_mid_mhz"

    * CURRENT FOR 800 MHZ
    * A power law between the two points above that bracket 800 MHz lands within about 1 % of it at
    * every corner. Results pass between sections as variables, because the vectors of one tran are
    * gone after the next.
    if $f_mid gt 800
      let exponent = ln($f_mid/$f_low)/ln(0.5/0.28)
      let i800 = 0.5m*(800/$f_mid)^(1/exponent)
    else
      let exponent = ln($f_high/$f_mid)/ln(0.66/0.5)
      let i800 = 0.5m*(800/$f_mid)^(1/exponent)
    end
  end

  * 800 MHZ, 100 STEPS A CYCLE
  set i800 = "$&i800"
  alterparam idac = $i800
  reset
  tran 12.5p 40n 0 12.5p
  meas tran vsup avg v(vdd) from=1n to=2n > /dev/null
  let half = vsup/2
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when v(p0)=$&half rise=1 td=15n > /dev/null
  meas tran tlast when v(p0)=$&half rise=17 td=15n > /dev/null
  if (tfirst lt 0) | (tlast le tfirst)
    echo "error: no 16 cycles of p0 near 800 MHz"
    quit 1
  end
  let period = (tlast - tfirst)/16
  let f_800_mhz = 1/period/1e6
  let idac_800_ma = $i800*1e3
  print idac_800_ma f_800_mhz

  * SPACING AND DUTY CYCLE
  * Each phase's rising edges are averaged over the 16 cycles that follow tref. The last slot
  * runs from p7 to the next p0 edge, whose mean is the mean of p0 one period later.
  let failures = 0
  let tref = tfirst - period/16
  let slot = 0
  let worst = 0
  let duty_min_pct = 100
  let duty_max_pct = 0
  let previous = 0
  let mean0 = 0
  foreach phase p0 p1 p2 p3 p4 p5 p6 p7
    let sumrise = 0
    let sumhigh = 0
    let k = 1
    while k le 16
      let trise = -1
      let tfall = -1
      meas tran trise when v($phase)=$&half rise=$&k td=$&tref > /dev/null
      meas tran tfall when v($phase)=$&half fall=1 td=$&trise > /dev/null
      if (trise lt 0) | (tfall le trise) | (tfall gt trise + period)
        echo "error: edge $&k of $phase not found"
        let failures = failures + 1
      end
      let sumrise = sumrise + trise
      let sumhigh = sumhigh + tfall - trise
      let k = k + 1
    end
    let phasemean = sumrise/16
    let duty = 100*sumhigh/16/period
    if duty lt duty_min_pct
      let duty_min_pct = duty
    end
    if duty gt duty_max_pct
      let duty_max_pct = duty
    end
    if slot eq 0
      let mean0 = phasemean
    else
      let slip = abs(phasemean - previous - period/8)
      if slip gt worst
        let worst = slip
      end
    end
    let previous = phasemean
    let slot = slot + 1
  end
  let slip = abs(mean0 + period - previous - period/8)
  if slip gt worst
    let worst = slip
  end
  if failures gt 0
    quit 1
  end
  let spacing_err_ps = worst*1e12
  print spacing_err_ps duty_min_pct duty_max_pct

  * POWER AND BIAS
  * The DAC current passes through the starve diode from the ring supply, and it is taken out
  * because the DAC branch has a power budget of its own.
  meas tran iring avg i(vring) from=$&tfirst to=$&tlast > /dev/null
  meas tran ibuf avg i(vdd) from=$&tfirst to=$&tlast > /dev/null
  meas tran vstarve avg v(istarve) from=$&tfirst to=$&tlast > /dev/null
  meas tran vnbias avg v(vbn) from=$&tfirst to=$&tlast > /dev/null
  let ring_power_mw = (-iring - $i800)*vsup*1e3
  let buf_power_mw = -ibuf*vsup*1e3
  let istarve_v = vstarve
  let vbn_v = vnbias
  print ring_power_mw buf_power_mw istarve_v vbn_v

end
.endc

.end
