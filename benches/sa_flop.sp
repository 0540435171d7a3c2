sa_flop clock to q, aperture and offset

vdd vdd 0 {vdd}

* CLOCK
* One kit buffer drives all four flops, as the TDC's clock buffer drives its own. Rising edges leave
* the source at 1.025 ns + k ns.
vck cksrc 0 PULSE(0 {vdd} 1n 50p 50p 450p 1n)
xckb cksrc 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_16
cck ck 0 30f ; clock wire

* VERNIER DATA
* d1 toggles once a clock cycle with a half period of 1.001 ns, so its edge walks 1 ps later against
* the clock every cycle, from about -35 ps at cycle 0 to +84 ps at cycle 119. Rising and falling edges
* alternate, each direction in 2 ps steps. The falling edges leave the source 21 ps early to make up
* for the buffer's slower fall. At ss, -40 C a walk that started at -5 ps began inside the window.
vd1 dsrc1 0 PULSE(0 {vdd} 3.97n 50p 50p 0.930n 2.002n)
xdb1 dsrc1 0 0 vdd vdd d1 sky130_fd_sc_hd__clkbuf_16
cd1 d1 0 40f ; phase wire and its other loads
x1 vdd 0 ck d1 q1 sa_flop
xl1 0 q1 0 0 vdd vdd ql1 sky130_fd_sc_hd__dfxtp_1
cq1 q1 0 20f

* SETTLED DATA
* d2 changes 300 ps ahead of every clock edge
vd2 dsrc2 0 PULSE(0 {vdd} 3.7n 50p 50p 0.95n 2n)
xdb2 dsrc2 0 0 vdd vdd d2 sky130_fd_sc_hd__clkbuf_16
cd2 d2 0 40f
x2 vdd 0 ck d2 q2 sa_flop
xl2 0 q2 0 0 vdd vdd ql2 sky130_fd_sc_hd__dfxtp_1
cq2 q2 0 20f

* OFFSET RAMP
* d3 climbs from VDD/2 - 320 mV to VDD/2 + 130 mV in 90 cycles, 5 mV a cycle, through 50 ohm
vd3 dsrc3 0 PWL(0 {vdd/2-0.32} 3.5n {vdd/2-0.32} 93.5n {vdd/2+0.13})
rd3 dsrc3 d3 50
cd3 d3 0 20f
x3 vdd 0 ck d3 q3 sa_flop
xl3 0 q3 0 0 vdd vdd ql3 sky130_fd_sc_hd__dfxtp_1
cq3 q3 0 20f

* INPUT CAPACITANCE
* d4 rises with the clock low and falls with it high, clear of the clock edges at every corner, from
* an ideal source so that its current is the charge into the pin alone
vd4 d4 0 PULSE(0 {vdd} 2.85n 100p 100p 0.4n 1u)
x4 vdd 0 ck d4 q4 sa_flop
xl4 0 q4 0 0 vdd vdd ql4 sky130_fd_sc_hd__dfxtp_1
cq4 q4 0 20f

.control
save v(ck) v(d1) v(q1) v(x1.op) v(x1.on) v(q2) v(x2.op) v(x2.on) v(d3) v(q3) i(vd4) v(vdd)
tran 0.2p 125n 0 5p
linearize v(ck) v(d1) v(q1) v(x1.op) v(x1.on) v(q2) v(x2.op) v(x2.on) v(d3) v(q3) i(vd4) v(vdd)
let dt = time[1] - time[0]
let vh = v(vdd)[0]/2
let dif1 = abs(v(x1.op) - v(x1.on))
let dif2 = abs(v(x2.op) - v(x2.on))

* CLOCK EDGES
let ncycle = 120
let tck = vector(ncycle)
let n = 0
while n < ncycle
  let i1 = floor((4.025n + n*1n)/dt)
  let i2 = i1 + floor(400p/dt)
  let tck[n] = time[i1] + dt*length(v(ck)[i1,i2])*mean(v(ck)[i1,i2] lt vh)
  let n = n + 1
end

* SETTLED CLOCK TO Q
* cycles 0 to 3 of x2, q rising on even cycles
let clk_to_q = 0
let res_settled = 0
let n = 0
while n < 4
  let j1 = floor(tck[n]/dt)
  let j2 = j1 + floor(600p/dt)
  let w = v(q2)[j1,j2]
  if n % 2 = 0
    let nq = length(w)*mean(w lt vh)
  else
    let nq = length(w)*mean(w gt vh)
  end
  if nq > length(w) - 2
    echo "sa_flop: q of the settled flop did not toggle in cycle $&n"
    quit 1
  end
  if nq*dt > clk_to_q
    let clk_to_q = nq*dt
  end
  let j3 = j1 + floor(400p/dt)
  let r = dt*length(dif2[j1,j3])*mean(dif2[j1,j3] lt vh)
  if r > res_settled
    let res_settled = r
  end
  let n = n + 1
end

* VERNIER SAMPLES
* A sample is clean when q takes the new value with d ahead of the clock, or keeps the old one with d
* behind it, and the sense amplifier resolves within twice its settled time. The aperture spans from
* the last clean new sample to the first clean old one, over both directions of d. Resolution is
* timed within 400 ps of the clock edge because the precharge starts 470 ps after it.
let delta = vector(ncycle)
let qnew = vector(ncycle)
let slow = vector(ncycle)
let n = 0
while n < ncycle
  let j1 = floor((tck[n] - 60p)/dt)
  let j2 = floor((tck[n] + 120p)/dt)
  let w = v(d1)[j1,j2]
  if n % 2 = 0
    let delta[n] = time[j1] + dt*length(w)*mean(w lt vh) - tck[n]
    let qnew[n] = v(q1)[floor((tck[n] + 800p)/dt)] gt vh
  else
    let delta[n] = time[j1] + dt*length(w)*mean(w gt vh) - tck[n]
    let qnew[n] = v(q1)[floor((tck[n] + 800p)/dt)] lt vh
  end
  let r1 = floor(tck[n]/dt)
  let r2 = r1 + floor(400p/dt)
  let slow[n] = dt*length(dif1[r1,r2])*mean(dif1[r1,r2] lt vh) gt 2*res_settled
  let n = n + 1
end

* APERTURE
let lo = 1
let hi = -1
let side = 0
while side < 2
  let lo_side = 1
  let n = side
  let open = 1
  while n < ncycle
    if open = 1
      if qnew[n] = 1
        if slow[n] = 0
          let lo_side = delta[n]
        else
          let open = 0
        end
      else
        let open = 0
      end
    end
    let n = n + 2
  end
  let hi_side = -1
  let n = ncycle - 2 + side
  let open = 1
  while n >= 0
    if open = 1
      if qnew[n] = 0
        if slow[n] = 0
          let hi_side = delta[n]
        else
          let open = 0
        end
      else
        let open = 0
      end
    end
    let n = n - 2
  end
  if lo_side = 1
    echo "sa_flop: the vernier starts inside the window"
    quit 1
  end
  if hi_side = -1
    echo "sa_flop: the vernier ends inside the window"
    quit 1
  end
  if lo_side < lo
    let lo = lo_side
  end
  if hi_side > hi
    let hi = hi_side
  end
  let side = side + 1
end

* OFFSET
* threshold halfway between the last 0 and the first 1 of the ramp
let vlast0 = -1
let vfirst1 = -1
let n = 0
while n < ncycle
  let ic = floor(tck[n]/dt)
  if v(q3)[floor((tck[n] + 800p)/dt)] lt vh
    let vlast0 = v(d3)[ic]
  else
    if vfirst1 = -1
      let vfirst1 = v(d3)[ic]
    end
  end
  let n = n + 1
end
if vfirst1 = -1
  echo "sa_flop: the offset ramp never read 1"
  quit 1
end
if vlast0 = -1
  echo "sa_flop: the offset ramp never read 0"
  quit 1
end
if vlast0 > vfirst1
  echo "sa_flop: the offset ramp read 0 after 1"
  quit 1
end

* INPUT CAPACITANCE
let i1 = floor(2.8n/dt)
let i2 = floor(3.05n/dt)
let c_rise = abs(mean(i(vd4)[i1,i2]))*length(i(vd4)[i1,i2])*dt/(2*vh)
let i1 = floor(3.3n/dt)
let i2 = floor(3.52n/dt)
let c_fall = abs(mean(i(vd4)[i1,i2]))*length(i(vd4)[i1,i2])*dt/(2*vh)
let d_cap = c_rise
if c_fall > d_cap
  let d_cap = c_fall
end

* FIGURES
let clk_to_q_ps = clk_to_q*1e12
let aperture_ps = (hi - lo)*1e12
let offset_mv = ((vlast0 + vfirst1)/2 - vh)*1e3
let d_cap_ff = d_cap*1e15
print clk_to_q_ps aperture_ps offset_mv d_cap_ff
let lo_ps = lo*1e12
let hi_ps = hi*1e12
echo "window from $&lo_ps ps to $&hi_ps ps after the clock"
.endc

.end
