Ring oscillator with its eight phase buffers and their loads

.option method=trap

* SUPPLIES
* The ring has a supply of its own so that its power can be read apart from the buffers.
vdd vdd 0 {vdd}
vring vdd_ring 0 {vdd}

* STIMULUS
* An ideal sink stands in for the band and fine DACs at the istarve port.
.param idac=0.5m
idac istarve 0 {idac}
xenable vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* RING
xring vdd_ring 0 en istarve vbn r0 r1 r2 r3 r4 r5 r6 r7 dco_ring
cdac istarve 0 1p      $ DAC output drains and wire
cvbn vbn 0 30f         $ TDC replica stage gates and wire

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
* Each phase drives the PHY strobe driver behind 50 fF of wire. The 12 fF capacitors stand in for
* the two sa_flop inputs and the divider clock input until those blocks are final.
cwire0 p0 0 50f
cwire1 p1 0 50f
cwire2 p2 0 50f
cwire3 p3 0 50f
cwire4 p4 0 50f
cwire5 p5 0 50f
cwire6 p6 0 50f
cwire7 p7 0 50f
xstrobe0 p0 0 0 vdd vdd strobe0 sky130_fd_sc_hd__clkbuf_16
xstrobe1 p1 0 0 vdd vdd strobe1 sky130_fd_sc_hd__clkbuf_16
xstrobe2 p2 0 0 vdd vdd strobe2 sky130_fd_sc_hd__clkbuf_16
xstrobe3 p3 0 0 vdd vdd strobe3 sky130_fd_sc_hd__clkbuf_16
xstrobe4 p4 0 0 vdd vdd strobe4 sky130_fd_sc_hd__clkbuf_16
xstrobe5 p5 0 0 vdd vdd strobe5 sky130_fd_sc_hd__clkbuf_16
xstrobe6 p6 0 0 vdd vdd strobe6 sky130_fd_sc_hd__clkbuf_16
xstrobe7 p7 0 0 vdd vdd strobe7 sky130_fd_sc_hd__clkbuf_16
cflop0 p0 0 12f
cflop1 p1 0 12f
cflop2 p2 0 12f
cflop3 p3 0 12f
cflop4 p4 0 12f
cflop5 p5 0 12f
cflop6 p6 0 12f
cflop7 p7 0 12f

* START
* The operating point is solved with r0 held low, which kicks the ring out of its mid-rail point.
.ic v(r0)=0

.save v(vdd) v(istarve) v(vbn) v(r0) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) i(vring) i(vdd)

.control
* Crossings are measured from 15 ns on, after the ring and the starve node have settled, over
* 16 whole cycles of p0. Intermediate measurements go to /dev/null because every line of the
* form "name = number" in the log is read as a figure. Each tran starts a new plot, so every
* section finds its own half-supply level.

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
else
  let f_low_mhz = 16/(tlast - tfirst)/1e6
  print f_low_mhz
end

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
else
  let f_high_mhz = 16/(tlast - tfirst)/1e6
  print f_high_mhz
end

* MID CURRENT, 200 STEPS A CYCLE
alterparam idac = 0.5m
reset
tran 6.25p 40n 0 6.25p
meas tran vsup avg v(vdd) from=1n to=2n > /dev/null
let half = vsup/2
let tfirst = -1
let tlast = -1
meas tran tfirst when v(p0)=$&half rise=1 td=15n > /dev/null
meas tran tlast when v(p0)=$&half rise=17 td=15n > /dev/null
if (tfirst lt 0) | (tlast le tfirst)
  echo "error: no 16 cycles of p0 at 0.5 mA"
else
  let period = (tlast - tfirst)/16
  let f_mid_mhz = 1/period/1e6
  print f_mid_mhz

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
  let spacing_err_ps = worst*1e12
  if failures eq 0
    print spacing_err_ps duty_min_pct duty_max_pct
  end

  * POWER AND BIAS
  * The DAC current passes through the starve diode from the ring supply, and it is taken out
  * because the DAC branch has a power budget of its own.
  meas tran iring avg i(vring) from=$&tfirst to=$&tlast > /dev/null
  meas tran ibuf avg i(vdd) from=$&tfirst to=$&tlast > /dev/null
  meas tran vstarve avg v(istarve) from=$&tfirst to=$&tlast > /dev/null
  meas tran vnbias avg v(vbn) from=$&tfirst to=$&tlast > /dev/null
  let ring_power_mw = (-iring - 0.5e-3)*vsup*1e3
  let buf_power_mw = -ibuf*vsup*1e3
  let istarve_v = vstarve
  let vbn_v = vnbias
  print ring_power_mw buf_power_mw istarve_v vbn_v
end
.endc

.end
