Serial DAC ratio and linearity

* supplies
* The driver has its own source so that its power can be read.
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* references, 50 ohm source and 2 pF decoupling
vrh vrefh_src 0 0.17
rrh vrefh_src vrefh 50
vrl vrefl_src 0 0
rrl vrefl_src vrefl 50
xcrh vrefh 0 cap_cmim w=36u l=36u
xcrl vrefl 0 cap_cmim w=36u l=36u

* conversion clock
vclk clkc_src 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
rclk clkc_src clkc 50

* sequencer outputs, 0.4 ns after each rising CLKC edge
* Each word starts with DRST on its lowest set bit and shares up to bit 8, least significant
* first, and LATCH follows in the next cycle. SRST and XFER keep R and T busy alongside.
vsrst srst_src 0 pwl(
+ 0 0 1.400n 0 1.450n {vdd} 11.400n {vdd} 11.450n 0 41.400n 0 41.450n {vdd}
+ 51.400n {vdd} 51.450n 0 81.400n 0 81.450n {vdd} 91.400n {vdd} 91.450n 0 121.400n 0 121.450n {vdd}
+ 131.400n {vdd} 131.450n 0 161.400n 0 161.450n {vdd} 171.400n {vdd} 171.450n 0 201.400n 0 201.450n {vdd}
+ 211.400n {vdd} 211.450n 0 241.400n 0 241.450n {vdd} 251.400n {vdd} 251.450n 0 281.400n 0 281.450n {vdd}
+ 291.400n {vdd} 291.450n 0 321.400n 0 321.450n {vdd} 331.400n {vdd} 331.450n 0
+ )
rsrst srst_src srst 50

vxfer xfer_src 0 pwl(
+ 0 0 1.400n 0 1.450n {vdd} 21.400n {vdd} 21.450n 0 41.400n 0 41.450n {vdd}
+ 61.400n {vdd} 61.450n 0 81.400n 0 81.450n {vdd} 101.400n {vdd} 101.450n 0 121.400n 0 121.450n {vdd}
+ 141.400n {vdd} 141.450n 0 161.400n 0 161.450n {vdd} 181.400n {vdd} 181.450n 0 201.400n 0 201.450n {vdd}
+ 221.400n {vdd} 221.450n 0 241.400n 0 241.450n {vdd} 261.400n {vdd} 261.450n 0 281.400n 0 281.450n {vdd}
+ 301.400n {vdd} 301.450n 0 321.400n 0 321.450n {vdd} 341.400n {vdd} 341.450n 0
+ )
rxfer xfer_src xfer 50

vdbit dbit_src 0 pwl(
+ 0 0 41.400n 0 41.450n {vdd} 131.400n {vdd} 131.450n 0 141.400n 0 141.450n {vdd}
+ 151.400n {vdd} 151.450n 0 161.400n 0 161.450n {vdd} 241.400n {vdd} 241.450n 0 261.400n 0 261.450n {vdd}
+ 271.400n {vdd} 271.450n 0 281.400n 0 281.450n {vdd} 291.400n {vdd} 291.450n 0 301.400n 0 301.450n {vdd}
+ 311.400n {vdd} 311.450n 0 321.400n 0 321.450n {vdd} 331.400n {vdd} 331.450n 0
+ )
rdbit dbit_src dbit 50

vden den_src 0 pwl(
+ 0 0 21.400n 0 21.450n {vdd} 31.400n {vdd} 31.450n 0 41.400n 0 41.450n {vdd}
+ 131.400n {vdd} 131.450n 0 141.400n 0 141.450n {vdd} 151.400n {vdd} 151.450n 0 161.400n 0 161.450n {vdd}
+ 251.400n {vdd} 251.450n 0 261.400n 0 261.450n {vdd} 341.400n {vdd} 341.450n 0
+ )
rden den_src den 50

vdrst drst_src 0 pwl(
+ 0 0 21.400n 0 21.450n {vdd} 31.400n {vdd} 31.450n 0 41.400n 0 41.450n {vdd}
+ 51.400n {vdd} 51.450n 0 141.400n 0 141.450n {vdd} 151.400n {vdd} 151.450n 0 161.400n 0 161.450n {vdd}
+ 171.400n {vdd} 171.450n 0 261.400n 0 261.450n {vdd} 271.400n {vdd} 271.450n 0
+ )
rdrst drst_src drst 50

vlatch latch_src 0 pwl(
+ 0 0 31.400n 0 31.450n {vdd} 41.400n {vdd} 41.450n 0 131.400n 0 131.450n {vdd}
+ 141.400n {vdd} 141.450n 0 151.400n 0 151.450n {vdd} 161.400n {vdd} 161.450n 0 251.400n 0 251.450n {vdd}
+ 261.400n {vdd} 261.450n 0 341.400n 0 341.450n {vdd} 351.400n {vdd} 351.450n 0
+ )
rlatch latch_src latch 50

* driver and DAC
* The comparator latch net is ltc, because lt is an operator in ngspice expressions.
xdrv clkc srst xfer dbit den drst latch r t tb ch cl sh shb rs ltc vddd 0 dac_driver
xdac vrefh vrefl ch cl sh shb rs c1 c2 vdd 0 serial_dac

* DAC follower and its dummy on C1
xf1 c1 d1 ibias vdd 0 follower
xf2 c2 d2 ibias vdd 0 follower

* bias with its 10 uA sink
xb ibias nb vdd 0 bias
ibias ibias 0 dc 10u

* gate loads of the sampler switches and the comparator latch
xcr r 0 cparasitic c=10f
xct t 0 cparasitic c=10f
xctb tb 0 cparasitic c=10f
xclt ltc 0 cparasitic c=10f

* start both DAC nodes at VREFL
* They float in the operating point, and a large first reset would upset the bias line
* for several cycles.
.ic v(c1)=0 v(c2)=0

* solver
* Keep reltol at 1e-4. At 1e-3 the shared voltages moved by 0.3 mV, about one LSB.
* Give every node 1 Tohm to ground, because the extracted DAC's floating plates stop the
* operating point at slow_cold without it.
.option method=trap reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(c2) v(vdd) v(r) v(t) v(ch) v(cl) v(sh) v(rs) v(ltc) i(vddd)
tran 1n 362.025n

* sample C2 for every word
compose words values 0 511 256 255 170
compose tsamp values 45.025n 145.025n 165.025n 265.025n 355.025n
let nwords = length(words)
let vout = vector(nwords)
let i = 0
while i < nwords
  let ts = tsamp[i]
  let vs = -1
  meas tran vs find v(c2) at=$&ts
  if vs < -0.5
    echo "ERROR: no sample for word $&i"
  end
  let vout[i] = vs
  let word = words[i]
  let vmv = vs*1e3
  echo "word $&word gives $&vmv mV on C2"
  let i = i + 1
end

* fit the share weight a = C1/(C1+C2) by least squares over the words
* Model: v(word) - v(0) = gain * sum over bits of bit*a*(1-a)^(8-k), with a ternary search on a.
let y = vout - vout[0]
let lo = 0.4
let hi = 0.6
let iter = 0
let probe = vector(2)
let resid = vector(2)
while iter < 40
  let probe[0] = lo + (hi - lo)/3
  let probe[1] = hi - (hi - lo)/3
  let j = 0
  while j < 2
    let a = probe[j]
    let s = 0*y
    let k = 0
    while k < 9
      let bit = floor(words/2^k + 1e-9) - 2*floor(words/2^(k+1) + 1e-9)
      let s = s + bit*a*(1 - a)^(8 - k)
      let k = k + 1
    end
    let gain = mean(s*y)/mean(s*s)
    let resid[j] = mean((y - gain*s)^2)
    let j = j + 1
  end
  if resid[0] < resid[1]
    let hi = probe[1]
  else
    let lo = probe[0]
  end
  let iter = iter + 1
end
let a = (lo + hi)/2
let ratio = a/(1 - a)
echo "dac_ratio = $&ratio"

* endpoint INL over the words run (0 and 511 lead the list)
let lsb = (vout[1] - vout[0])/511
let inl = vecmax(abs(vout - vout[0] - words*lsb))/lsb
echo "dac_inl_lsb = $&inl"

* smallest P1/P2 gap on the switch gates, at 10 % of VDD
let th = 0.1*mean(v(vdd))
let p1a = (v(r) + v(ch) + abs(v(r) - v(ch)))/2
let p1b = (v(cl) + v(rs) + abs(v(cl) - v(rs)))/2
let p1c = (p1a + p1b + abs(p1a - p1b))/2
let p1x = (p1c + v(ltc) + abs(p1c - v(ltc)))/2
let p2x = (v(t) + v(sh) + abs(v(t) - v(sh)))/2
let gapmin = 1
let n = 2
while n < 34
  let te = 1.025e-09 + n*1e-08
  let tlim = te + 4e-9
  let tfall = -1
  meas tran tfall when p1x=$&th fall=1 td=$&tlim
  let trise = -1
  meas tran trise when p2x=$&th rise=1 td=$&tfall
  if tfall < te + 5.8e-9
    if trise < te + 6.5e-9
      let gap = trise - tfall
      if gap < gapmin
        let gapmin = gap
      end
    end
  end
  let tlim = te + 9e-9
  let tfall = -1
  meas tran tfall when p2x=$&th fall=1 td=$&tlim
  let trise = -1
  meas tran trise when p1x=$&th rise=1 td=$&tfall
  if tfall < te + 10.8e-9
    if trise < te + 11.5e-9
      let gap = trise - tfall
      if gap < gapmin
        let gapmin = gap
      end
    end
  end
  let n = n + 1
end
let gapps = gapmin*1e12
echo "nonoverlap_ps = $&gapps"

* driver supply power over the run
meas tran idrv avg i(vddd) from=0 to=362.025n
let pdrv = -idrv*mean(v(vdd))*1e6
echo "driver_power_uw = $&pdrv"
.endc
.end
