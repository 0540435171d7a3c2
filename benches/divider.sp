Divider bench: div_tspc2 and div_mod68 at N = 12, 14, 16 from 800 MHz to 1.6 GHz

.param fclk=800e6 nbit1=1 nbit0=0
.param per={1/fclk}
.csparam vddc={vdd}

* SUPPLIES
* The divider alone is on vdd, so its power excludes the stimulus buffers.
vdd vdd 0 {vdd}
vbench vb 0 {vdd}

* PHASES
* One source feeds both phases. p4 takes an inverting path whose delay is matched to the p0 path at
* tt by the trim capacitor on x4, so it rises half a cycle after p0 (within 15 ps at every corner).
* The clock's edges are tanh-shaped, 48 ps from 10 to 90 %, because every PULSE corner is a breakpoint
* that restarts the time step. 1.0986 is atanh(0.8). The clock holds low until a quarter cycle before
* its first rise at 0.53 ns.
.param tedge=48p
.param kclk={1.0986123/sin(3.14159265*tedge*fclk)}
.param wclk={6.28318531*fclk} tstart={0.53n-per/4}
bclk src 0 v={vdd}/2*(1+tanh({kclk}*sin({wclk}*max(time-{tstart},0)-1.57079633))/tanh({kclk}))
rsrc src srcr 50
xp0a srcr 0 0 vb vb x0 sky130_fd_sc_hd__clkbuf_2
xp0b x0 0 0 vb vb p0 sky130_fd_sc_hd__clkbuf_16
xp4a srcr 0 0 vb vb x4 sky130_fd_sc_hd__clkinv_2
ctrim x4 0 12f
xp4b x4 0 0 vb vb p4 sky130_fd_sc_hd__clkbuf_16
* rest of the phase load (two TDC flops, the strobe driver's clkbuf_16 and 50 fF of wire), which
* gives edges of about 55 ps (20 to 80 %) at tt
cp0 p0 0 60f
cp4 p4 0 60f

* MODULUS SELECT
vns1 ns1 0 {nbit1*vdd}
vns0 ns0 0 {nbit0*vdd}
xns1 ns1 0 0 vb vb nsel1 sky130_fd_sc_hd__buf_1
xns0 ns0 0 0 vb vb nsel0 sky130_fd_sc_hd__buf_1

* DIVIDER
xdiv2 vdd 0 p0 d2 d2b div_tspc2
xmod vdd 0 d2 p4 nsel1 nsel0 s3 s2 s1 s0 s43 s42 s41 s40 fb k4 div_mod68

* LOADS
* wire between the two blocks, and a gate on the spare d2b
cd2 d2 0 5f
xd2b d2b 0 0 vb vb d2bx sky130_fd_sc_hd__inv_1
cs3 s3 0 10f
cs2 s2 0 10f
cs1 s1 0 10f
cs0 s0 0 10f
cs43 s43 0 15f
cs42 s42 0 15f
cs41 s41 0 15f
cs40 s40 0 15f
cfb fb 0 40f
* the fine DAC's window clock: one inverter, four flops and the wire in dco_core
ck4 k4 0 30f

.save v(p0) v(p4) v(s3) v(s2) v(s1) v(s0) v(s43) v(s42) v(s41) v(s40) v(fb) i(vdd)

.control
let vh = vddc/2
let err800 = 0
let s_settle = 0
let s4_settle = 0
let power = 0
let fmax = 0

* 800 MHz first for the figures, then the top frequencies from 1.6 GHz down until one passes
foreach fk 0.8e9 1.6e9 1.3e9 1.0e9
  let fghz = $fk/1e9
  let timing = fghz lt 0.9
  let runs = timing or (fmax eq 0)
  let errors = 0

  foreach nn 12 14 16
    if runs
      let n = $nn
      let sel1 = n eq 16
      let sel0 = n eq 14
      alterparam fclk = $fk
      alterparam nbit1 = $&sel1
      alterparam nbit0 = $&sel0
      reset

      * Six cycles of start-up from the operating point, up to N cycles to the first wrap, two whole
      * divider cycles and two of margin. The timing figures at 800 MHz take 100 steps a cycle, which
      * gave the settling times of 200 steps within 0.5 ps at tt, and the functional runs above take 50.
      let period = 1/$fk
      let cycles = 3*n + 8
      let tstop = 0.5e-9 + cycles*period
      let tstep = period/50
      if timing
        let tstep = period/100
      end
      tran $&tstep $&tstop 0 $&tstep

      * EDGES
      * tp0[k] and tp4[k] are the k-th rising edges of p0 and p4 at the divider's pins
      let tp0 = vector(cycles)*0
      let tp4 = vector(cycles)*0
      let k = 1
      while k lt cycles
        meas tran tx when v(p0)=$&vh rise=$&k > /dev/null
        let tp0[k] = tx
        meas tran tx when v(p4)=$&vh rise=$&k > /dev/null
        let tp4[k] = tx
        let k = k + 1
      end

      * SAMPLES
      * s is read at p4's edge, where the TDC's window for s begins and s4 takes it. s4 and fb are
      * read at the next p0 edge, where the window for s4 begins.
      let m = 0
      foreach bit s3 s2 s1 s0 s43 s42 s41 s40 fb
        let m = m + 1
        let h = vector(cycles)*0
        let k = 1
        while k lt cycles - 1
          let ts = tp4[k]
          if m gt 4
            let ts = tp0[k+1]
          end
          meas tran x find v($bit) at=$&ts > /dev/null
          let h[k] = x gt vh
          let k = k + 1
        end
        let h_$bit = h
      end
      let sv = 8*h_s3 + 4*h_s2 + 2*h_s1 + h_s0
      let s4v = 8*h_s43 + 4*h_s42 + 2*h_s41 + h_s40

      * FIRST WRAP
      let k0 = 0
      let k = 6
      while k lt 6 + n
        if (k0 eq 0) and (sv[k] eq 0)
          let k0 = k
        end
        let k = k + 1
      end

      * SEQUENCE
      * A sample counts as an error when its state is wrong, or when a bit that holds its value
      * crosses VDD/2 within the cycle. With no wrap found, every sample is an error.
      if k0 eq 0
        let errors = errors + 4*n
      else
        let j = 0
        while j lt 2*n
          let k = k0 + j
          let expect = j - n*floor(j/n)
          let sbad = sv[k] ne expect
          let s4bad = (s4v[k] ne expect) or (h_fb[k] ne (expect eq n - 1))

          if j gt 0
            * s bits between successive s samples, settling from p0, then s4 bits and fb between
            * successive s4 samples, settling from p4
            let m = 0
            foreach bit s3 s2 s1 s0 s43 s42 s41 s40 fb
              let m = m + 1
              let tfrom = tp4[k-1]
              let tto = tp4[k]
              let tref = tp0[k]
              if m gt 4
                let tfrom = tp0[k]
                let tto = tp0[k+1]
                let tref = tp4[k]
              end
              let h = h_$bit
              let bad = 0
              let settle = 0
              if h[k] ne h[k-1]
                * A bounded measure misses a crossing between a bound and its nearest time point.
                * The window is therefore searched from three steps in and to two steps past its
                * end, and an earlier crossing counts as settled at three steps in.
                let ta = tfrom + 3*tstep
                let tb = tto + 2*tstep
                meas tran x find v($bit) at=$&ta > /dev/null
                if (x gt vh) eq h[k]
                  let settle = ta - tref
                else
                  meas tran tc when v($bit)=$&vh cross=LAST from=$&tfrom to=$&tb > /dev/null
                  let settle = tc - tref
                end
              else
                if h[k]
                  meas tran x min v($bit) from=$&tfrom to=$&tto > /dev/null
                  let bad = x lt vh
                else
                  meas tran x max v($bit) from=$&tfrom to=$&tto > /dev/null
                  let bad = x gt vh
                end
              end
              if m gt 4
                let s4bad = s4bad or bad
                if timing and (settle gt s4_settle)
                  let s4_settle = settle
                end
              else
                let sbad = sbad or bad
                if timing and (settle gt s_settle)
                  let s_settle = settle
                end
              end
            end
          end

          let errors = errors + sbad + s4bad
          let j = j + 1
        end

        * POWER
        if timing and (n eq 16)
          let tfrom = tp0[k0]
          let tto = tp0[k0 + 2*n]
          meas tran iavg avg i(vdd) from=$&tfrom to=$&tto > /dev/null
          let power = -iavg*vddc*1e3
        end
      end
    end
  end

  if timing
    let err800 = errors
  else
    if runs and (errors eq 0)
      let fmax = fghz
    end
  end
end

let s_settle_ps = s_settle*1e12
let s4_settle_ps = s4_settle*1e12
echo "seq_errors = $&err800"
echo "s_settle_ps = $&s_settle_ps"
echo "s4_settle_ps = $&s4_settle_ps"
echo "div_power_mw = $&power"
echo "f_max_ghz = $&fmax"
.endc

.end
