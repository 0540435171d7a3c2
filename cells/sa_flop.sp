.subckt sa_flop VDD VSS ck d q

* COMPLEMENT INPUT
* The second input is d inverted. A VDD/2 reference left the low decision to the reference device
* alone at 0.45 V of overdrive (600 ps at tt), while the inverter gives either side the full swing.
* Its NMOS is wider than its PMOS on purpose: d and db then overlap high on a rising d about as long as
* they overlap low on a falling one, and the two directions sample at nearly the same data time.
* The PMOS is widened from 0.6 um for db's 1 fF of wire, which slowed db's rise and widened the aperture
* from 16 to 22 ps at tt. Widening the NMOS to 1.6 um as well gave 16 ps, but its faster db fall made
* the cold fast corner stiff for ngspice (11 Newton iterations a point against 6.7).
xdbp db d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdbn db d VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* SENSE AMPLIFIER
xtail tail ck VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1 xp d tail VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; full-swing input, so size sets speed, not gain
xin2 xn db tail VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnl on op xp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr op on xn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl on op VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr op on VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE
* xp and xn precharge to VDD - Vt through xnl and xnr, alike on both sides, so they need no devices
* of their own. on and op must be back at VDD within the TDC sweep's 330 ps of low clock, or the last
* decision biases the next. At 0.5 um with on and op's wire, the sweep's even and odd edges at tt read
* 3 units of T/32 apart.
xpcl on ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcr op ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH TAIL
* xp and xn are grounded once ckb has fallen, one slow gate delay after ck rises, so the latch completes
* on what the pair built up by then and a late d cannot strand the leading side half way. The tails take
* their source from ckb, which spares the second inverter of a delayed clock.
xckbp ckb ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xckbn ckb ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xltl xp ck ckb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xltr xn ck ckb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT LATCH
* on pulls q up and op pulls it down through rb. The rb inverter puts the 3 um of gate of xqup on op
* as well, so both outputs carry the same load. The keeper only holds q while on and op are
* precharged, so it is long and weak.
xrbp rb op VDD VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xrbn rb op VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xqup q on VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 20 fF of wire in 100 ps
xqdn q rb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xqbp qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqbn qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkn q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE ESTIMATES
cwdb db VSS 1f
cwtail tail VSS 0.5f
cwxp xp VSS 0.5f
cwxn xn VSS 0.5f
cwon on VSS 1f
cwop op VSS 1f
cwckb ckb VSS 1f
cwrb rb VSS 0.5f
cwqb qb VSS 0.5f

.ends sa_flop
