* clkgen_check: non-overlap, edges and skew of the two-phase clock generator at 4.65 MHz
*
* The clock comes through 50 Ohm with 1 ns edges, low at t = 0. Each phase line carries the gates of the filter's tgate
* cells on that phase (resonator_in and resonator_out: 31 on p1 and p1b, 30 on p2 and p2b) plus the 0.2 pF wire
* estimate of truldi.sp; the gates' terminals sit at agnd = vdd/2.
* Operating point: the transient fallback of ngspice is switched off (optran with step 0), so an operating point
* that does not converge voids the run; the deck also checks that it gives p2 high and p1 low with clk low.
* Figures, on the second clock period:
*   nonoverlap_ns  p1 falling to p2 rising, then p2 falling to p1 rising, at vdd/2 (printed twice, in that order)
*   edge_ns        the worst 10-90% edge of p1, p1b, p2, p2b, rising or falling
*   skew_ns        the worst time between an edge of p and the opposite edge of pb, at vdd/2
.param tclk={1/4.65e6}
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 20n 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 50
xdut clk p1 p1b p2 p2b vdd 0 clkgen

* switch load: 31 gates on p1 and p1b, 30 on p2 and p2b, terminals at agnd; estimated wire 0.2 pF a line
vag ag 0 {vdd/2}
xs1_1 ag ag p1 p1b vdd 0 tgate
xs1_2 ag ag p1 p1b vdd 0 tgate
xs1_3 ag ag p1 p1b vdd 0 tgate
xs1_4 ag ag p1 p1b vdd 0 tgate
xs1_5 ag ag p1 p1b vdd 0 tgate
xs1_6 ag ag p1 p1b vdd 0 tgate
xs1_7 ag ag p1 p1b vdd 0 tgate
xs1_8 ag ag p1 p1b vdd 0 tgate
xs1_9 ag ag p1 p1b vdd 0 tgate
xs1_10 ag ag p1 p1b vdd 0 tgate
xs1_11 ag ag p1 p1b vdd 0 tgate
xs1_12 ag ag p1 p1b vdd 0 tgate
xs1_13 ag ag p1 p1b vdd 0 tgate
xs1_14 ag ag p1 p1b vdd 0 tgate
xs1_15 ag ag p1 p1b vdd 0 tgate
xs1_16 ag ag p1 p1b vdd 0 tgate
xs1_17 ag ag p1 p1b vdd 0 tgate
xs1_18 ag ag p1 p1b vdd 0 tgate
xs1_19 ag ag p1 p1b vdd 0 tgate
xs1_20 ag ag p1 p1b vdd 0 tgate
xs1_21 ag ag p1 p1b vdd 0 tgate
xs1_22 ag ag p1 p1b vdd 0 tgate
xs1_23 ag ag p1 p1b vdd 0 tgate
xs1_24 ag ag p1 p1b vdd 0 tgate
xs1_25 ag ag p1 p1b vdd 0 tgate
xs1_26 ag ag p1 p1b vdd 0 tgate
xs1_27 ag ag p1 p1b vdd 0 tgate
xs1_28 ag ag p1 p1b vdd 0 tgate
xs1_29 ag ag p1 p1b vdd 0 tgate
xs1_30 ag ag p1 p1b vdd 0 tgate
xs1_31 ag ag p1 p1b vdd 0 tgate
xs2_1 ag ag p2 p2b vdd 0 tgate
xs2_2 ag ag p2 p2b vdd 0 tgate
xs2_3 ag ag p2 p2b vdd 0 tgate
xs2_4 ag ag p2 p2b vdd 0 tgate
xs2_5 ag ag p2 p2b vdd 0 tgate
xs2_6 ag ag p2 p2b vdd 0 tgate
xs2_7 ag ag p2 p2b vdd 0 tgate
xs2_8 ag ag p2 p2b vdd 0 tgate
xs2_9 ag ag p2 p2b vdd 0 tgate
xs2_10 ag ag p2 p2b vdd 0 tgate
xs2_11 ag ag p2 p2b vdd 0 tgate
xs2_12 ag ag p2 p2b vdd 0 tgate
xs2_13 ag ag p2 p2b vdd 0 tgate
xs2_14 ag ag p2 p2b vdd 0 tgate
xs2_15 ag ag p2 p2b vdd 0 tgate
xs2_16 ag ag p2 p2b vdd 0 tgate
xs2_17 ag ag p2 p2b vdd 0 tgate
xs2_18 ag ag p2 p2b vdd 0 tgate
xs2_19 ag ag p2 p2b vdd 0 tgate
xs2_20 ag ag p2 p2b vdd 0 tgate
xs2_21 ag ag p2 p2b vdd 0 tgate
xs2_22 ag ag p2 p2b vdd 0 tgate
xs2_23 ag ag p2 p2b vdd 0 tgate
xs2_24 ag ag p2 p2b vdd 0 tgate
xs2_25 ag ag p2 p2b vdd 0 tgate
xs2_26 ag ag p2 p2b vdd 0 tgate
xs2_27 ag ag p2 p2b vdd 0 tgate
xs2_28 ag ag p2 p2b vdd 0 tgate
xs2_29 ag ag p2 p2b vdd 0 tgate
xs2_30 ag ag p2 p2b vdd 0 tgate
cw1 p1 0 0.2p
cw1b p1b 0 0.2p
cw2 p2 0 0.2p
cw2b p2b 0 0.2p

.save v(clk) v(p1) v(p1b) v(p2) v(p2b) v(vdd)
.option num_threads=1
.control
set num_threads=1
* no transient fallback for the operating point: a failed one is an error
optran 1 1 1 0 10u 0
op
let vd = v(vdd)
let okop = (v(p2) gt 0.9*vd) & (v(p1b) gt 0.9*vd) & (v(p1) lt 0.1*vd) & (v(p2b) lt 0.1*vd)
set opok = 0
if okop
  set opok = 1
  echo "clkgen_check: operating point with clk low: p2 and p1b high, p1 and p2b low"
else
  echo "clkgen_check: the operating point with clk low is not p2 high, p1 low"
end
tran 10p 540n 0 20p
let vd = v(vdd)[0]
let vh = vd/2
let v10 = 0.1*vd
let v90 = 0.9*vd
* second clock period: rise=2 / fall=2 of every line (p1 and p2b start low, p2 and p1b start high)
let found = 1
foreach nm p1 p1b p2 p2b
  foreach ed rise fall
    let h$nm$ed = -1
    let l$nm$ed = -1
    let u$nm$ed = -1
    meas tran h$nm$ed when v($nm)=$&vh $ed=2 > /dev/null
    meas tran l$nm$ed when v($nm)=$&v10 $ed=2 > /dev/null
    meas tran u$nm$ed when v($nm)=$&v90 $ed=2 > /dev/null
    if (h$nm$ed le 0) | (l$nm$ed le 0) | (u$nm$ed le 0)
      let found = 0
    end
  end
end
if found & $opok
  let gap12 = (hp2rise - hp1fall)/1n
  let gap21 = (hp1rise - hp2fall)/1n
  echo "nonoverlap_ns = $&gap12"
  echo "nonoverlap_ns = $&gap21"
  let edge = 0
  foreach nm p1 p1b p2 p2b
    foreach ed rise fall
      let e = abs(u$nm$ed - l$nm$ed)
      if e gt edge
        let edge = e
      end
    end
  end
  let edge = edge/1n
  echo "edge_ns = $&edge"
  let d1 = abs(hp1rise - hp1bfall)
  let d2 = abs(hp1fall - hp1brise)
  let d3 = abs(hp2rise - hp2bfall)
  let d4 = abs(hp2fall - hp2brise)
  let sk = d1
  if d2 gt sk
    let sk = d2
  end
  if d3 gt sk
    let sk = d3
  end
  if d4 gt sk
    let sk = d4
  end
  let sk = sk/1n
  echo "skew_ns = $&sk"
else
  echo "clkgen_check: an edge of the second period was not found, or the operating point was wrong: no figures"
end
.endc
.end
