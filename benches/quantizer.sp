quantizer thresholds: ladder, seven comparators and clkgen, trip points by bisection

* the default reltol of 1e-4 stays: 3e-4 and 1e-3 each stopped a mismatch sample with a time step
* too small at a decision; the clock generator's operating point needs gmin stepping, so the
* direct attempt is skipped
.option noopiter

* comparator inputs in lsb, moved by the search
* every step stays 0.0003 lsb off the dyadic grid around the ideal point: without mismatch,
* comparator 4 at exact balance is symmetric and its latch never resolves
.param x1=-3.0003 x2=-2.0003 x3=-1.0003 x4=-0.0003 x5=0.9997 x6=1.9997 x7=2.9997

* prior: the input of the cycle before the decision, in lsb from each trial point. With prior set,
* the search runs again with the previous decision prior lsb above and then below, and prints how
* far that moves each trip point
.param prior=0
.csparam prior_lsb={prior}
.csparam supply_cs={vdd}

* supply, enable and clock
vsup vdd 0 {vdd}
vss vss 0 0
ven enr 0 {vdd}
ren enr en 50
* the clock generator's enable has its own wire, as in the modulator
renclk enr enclk 50
* each step starts in ph1 with the taps on the input capacitors, and decides as clk rises at 355 ns
vclk clkr 0 pulse({vdd} 0 177.055n 0.5n 0.5n 177.055n 355.11n)
rclk clkr clk 50

* comparator bias: 2 uA into the diode as in the bias block
ibn vdd nbias 2u
xmbn nbias nbias vss vss sg13_lv_nmos w=2u l=1u

xclk clk enclk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lat latb clk_logic vdd vss clkgen

xlad en tp1 tp2 tp3 tn1 tn2 tn3 vcm vcmi vdd vss ladder

* tap and input wire loads as in the quantizer
xcwtp1 tp1 vss cparasitic c=20f
xcwtp2 tp2 vss cparasitic c=20f
xcwtp3 tp3 vss cparasitic c=20f
xcwtn1 tn1 vss cparasitic c=20f
xcwtn2 tn2 vss cparasitic c=20f
xcwtn3 tn3 vss cparasitic c=20f
xcwvcm vcm vss cparasitic c=20f
xcwen en vss cparasitic c=20f

* differential inputs around vdd/2 through 1 kOhm, standing for int2
* the prior offset is stacked under every input until the second cycle's ph2 opens
vprior prior 0 0
bprep prep 0 v = v(prior)*max(0, min(1, (533n - time)/1n))
bpren pren 0 v = -v(prior)*max(0, min(1, (533n - time)/1n))
vip1 ip1 prep {vdd/2+x1*vdd/28}
vin1 in1 pren {vdd/2-x1*vdd/28}
vip2 ip2 prep {vdd/2+x2*vdd/28}
vin2 in2 pren {vdd/2-x2*vdd/28}
vip3 ip3 prep {vdd/2+x3*vdd/28}
vin3 in3 pren {vdd/2-x3*vdd/28}
vip4 ip4 prep {vdd/2+x4*vdd/28}
vin4 in4 pren {vdd/2-x4*vdd/28}
vip5 ip5 prep {vdd/2+x5*vdd/28}
vin5 in5 pren {vdd/2-x5*vdd/28}
vip6 ip6 prep {vdd/2+x6*vdd/28}
vin6 in6 pren {vdd/2-x6*vdd/28}
vip7 ip7 prep {vdd/2+x7*vdd/28}
vin7 in7 pren {vdd/2-x7*vdd/28}
rip1 ip1 inp1 1k
rin1 in1 inn1 1k
rip2 ip2 inp2 1k
rin2 in2 inn2 1k
rip3 ip3 inp3 1k
rin3 in3 inn3 1k
rip4 ip4 inp4 1k
rin4 in4 inn4 1k
rip5 ip5 inp5 1k
rin5 in5 inn5 1k
rip6 ip6 inp6 1k
rin6 in6 inn6 1k
rip7 ip7 inp7 1k
rin7 in7 inn7 1k

* input wire loads, the shared 30 fF of the quantizer split over its comparators
xcwi1 inp1 vss cparasitic c=5f
xcwi2 inn1 vss cparasitic c=5f
xcwi3 inp2 vss cparasitic c=5f
xcwi4 inn2 vss cparasitic c=5f
xcwi5 inp3 vss cparasitic c=5f
xcwi6 inn3 vss cparasitic c=5f
xcwi7 inp4 vss cparasitic c=5f
xcwi8 inn4 vss cparasitic c=5f
xcwi9 inp5 vss cparasitic c=5f
xcwi10 inn5 vss cparasitic c=5f
xcwi11 inp6 vss cparasitic c=5f
xcwi12 inn6 vss cparasitic c=5f
xcwi13 inp7 vss cparasitic c=5f
xcwi14 inn7 vss cparasitic c=5f

xc1 inp1 inn1 tn3 tp3 ph1d ph1db ph2 ph2b lat latb q1 qb1 nbias en vdd vss comparator
xc2 inp2 inn2 tn2 tp2 ph1d ph1db ph2 ph2b lat latb q2 qb2 nbias en vdd vss comparator
xc3 inp3 inn3 tn1 tp1 ph1d ph1db ph2 ph2b lat latb q3 qb3 nbias en vdd vss comparator
xc4 inp4 inn4 vcm vcm ph1d ph1db ph2 ph2b lat latb q4 qb4 nbias en vdd vss comparator
xc5 inp5 inn5 tp1 tn1 ph1d ph1db ph2 ph2b lat latb q5 qb5 nbias en vdd vss comparator
xc6 inp6 inn6 tp2 tn2 ph1d ph1db ph2 ph2b lat latb q6 qb6 nbias en vdd vss comparator
xc7 inp7 inn7 tp3 tn3 ph1d ph1db ph2 ph2b lat latb q7 qb7 nbias en vdd vss comparator

* output loads of the rotator and dac2
xcq1 q1 vss cparasitic c=30f
xcq2 q2 vss cparasitic c=30f
xcq3 q3 vss cparasitic c=30f
xcq4 q4 vss cparasitic c=30f
xcq5 q5 vss cparasitic c=30f
xcq6 q6 vss cparasitic c=30f
xcq7 q7 vss cparasitic c=30f

* the operating point is taken in ph1, so the clock generator's enable latch is set and every
* dynamic latch holds one decision, which the next edges overwrite
.ic v(xclk.q)={vdd} v(xclk.qb)=0 v(xclk.m)={vdd} v(xclk.mb)=0
.ic v(ph1)={vdd} v(ph1b)=0 v(ph1d)={vdd} v(ph1db)=0 v(ph2)=0 v(ph2b)={vdd} v(ph2d)=0 v(ph2db)={vdd}
.ic v(lat)={vdd} v(latb)=0
.ic v(xc1.sb)={vdd} v(xc1.rb)=0 v(q1)=0 v(qb1)={vdd}
.ic v(xc2.sb)={vdd} v(xc2.rb)=0 v(q2)=0 v(qb2)={vdd}
.ic v(xc3.sb)={vdd} v(xc3.rb)=0 v(q3)=0 v(qb3)={vdd}
.ic v(xc4.sb)={vdd} v(xc4.rb)=0 v(q4)=0 v(qb4)={vdd}
.ic v(xc5.sb)={vdd} v(xc5.rb)=0 v(q5)=0 v(qb5)={vdd}
.ic v(xc6.sb)={vdd} v(xc6.rb)=0 v(q6)=0 v(qb6)={vdd}
.ic v(xc7.sb)={vdd} v(xc7.rb)=0 v(q7)=0 v(qb7)={vdd}

.control
save vdd ph1d lat q1 q2 q3 q4 q5 q6 q7

* bracket of +-0.5 lsb around each ideal trip point, 9 steps to 0.002 lsb; the first step runs
* at the deck's values. Case 0 decides in one cycle from the initial state; cases 1 and 2 run two
* cycles with the first input prior lsb above and then below the trial point.
let ideal = vector(7) - 3
let undecided = 0
let misstarted = 0
let cases = 1
if prior_lsb ne 0
  let cases = 3
end
let err0 = ideal*0
let shift = 0
let mid = ideal
let qv = ideal
let high = ideal
let low = ideal
let supply = supply_cs
let half = supply/2
let unit = supply/28
let v = 0
let stop = 369e-9
let strobe = 1
let case = 0
while case lt cases
  let lo = ideal - 0.5003
  let hi = ideal + 0.4997
  let v = 0
  let stop = 369e-9
  let strobe = 1
  if case eq 1
    let v = prior_lsb*unit
    let stop = 724e-9
    let strobe = 2
  end
  if case eq 2
    let v = -prior_lsb*unit
    let stop = 724e-9
    let strobe = 2
  end
  alter vprior dc = $&v
  let pass = 0
  while pass lt 9
    let mid = (lo + hi)/2
    if (pass gt 0) or (case gt 0)
      let v = half + mid[0]*unit
      alter vip1 $&v
      let v = half - mid[0]*unit
      alter vin1 $&v
      let v = half + mid[1]*unit
      alter vip2 $&v
      let v = half - mid[1]*unit
      alter vin2 $&v
      let v = half + mid[2]*unit
      alter vip3 $&v
      let v = half - mid[2]*unit
      alter vin3 $&v
      let v = half + mid[3]*unit
      alter vip4 $&v
      let v = half - mid[3]*unit
      alter vin4 $&v
      let v = half + mid[4]*unit
      alter vip5 $&v
      let v = half - mid[4]*unit
      alter vin5 $&v
      let v = half + mid[5]*unit
      alter vip6 $&v
      let v = half - mid[5]*unit
      alter vin6 $&v
      let v = half + mid[6]*unit
      alter vip7 $&v
      let v = half - mid[6]*unit
      alter vin7 $&v
    end
    tran 2n $&stop 0 20n

    * decisions read 3.6 ns after lat rises; the stop leaves room for the latest lat, at ss and 85 C
    meas tran tlat when v(lat)=$&half rise=$&strobe
    let tread = tlat + 3.6e-9
    meas tran qd1 find v(q1) at=$&tread
    meas tran qd2 find v(q2) at=$&tread
    meas tran qd3 find v(q3) at=$&tread
    meas tran qd4 find v(q4) at=$&tread
    meas tran qd5 find v(q5) at=$&tread
    meas tran qd6 find v(q6) at=$&tread
    meas tran qd7 find v(q7) at=$&tread
    let qv = vector(7)*0
    let qv[0] = qd1
    let qv[1] = qd2
    let qv[2] = qd3
    let qv[3] = qd4
    let qv[4] = qd5
    let qv[5] = qd6
    let qv[6] = qd7
    let high = qv gt 0.8*supply
    let low = qv lt 0.2*supply
    let undecided = undecided + mean(1 - high - low)*7
    meas tran ph1mid find v(ph1d) at=100n
    let misstarted = misstarted + (ph1mid lt 0.8*supply)
    let lo = high*lo + (1 - high)*mid
    let hi = high*mid + (1 - high)*hi
    let pass = pass + 1
    destroy all
  end

  * a trip point left at an edge of the bracket lies beyond it, and the edge is printed
  let err = (lo + hi)/2 - ideal
  let atlow = (lo - ideal) lt -0.5
  let athigh = (hi - ideal) gt 0.499
  let err = atlow*(-0.5) + athigh*0.5 + (1 - atlow - athigh)*err
  if case eq 0
    let err0 = err
  else
    let moved = vecmax(abs(err - err0))
    if moved gt shift
      let shift = moved
    end
  end
  let case = case + 1
end

* a step whose clock did not start in ph1 has no reset before its decision, so no figure is valid
if misstarted gt 0
  let err0 = ideal*0 + 0.5
  let shift = 0.5
end
echo "undecided = $&undecided"
echo "misstarted = $&misstarted"
let e = err0[0]
echo "err1_lsb = $&e"
let e = err0[1]
echo "err2_lsb = $&e"
let e = err0[2]
echo "err3_lsb = $&e"
let e = err0[3]
echo "err4_lsb = $&e"
let e = err0[4]
echo "err5_lsb = $&e"
let e = err0[5]
echo "err6_lsb = $&e"
let e = err0[6]
echo "err7_lsb = $&e"
if cases gt 1
  echo "memory_shift_lsb = $&shift"
end
.endc
.end
