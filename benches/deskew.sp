Deskew line delay against code, both clock edges, driven from the clock spine
* The line takes its 1.6 GHz clock as it does in the lane: ck0 and ck90 (35 ps
* edges, 100 ohm) into clk_driver, the clock coil pair with clamps, clk_rx_amp
* with its own rx_bias, and clk_spine with the fifteen other lanes' line inputs
* on it. The line is loaded by a divider. Delays run from the spine output to
* the line output. One transient of the running line steps the code down from 127
* to 0, one code at a time as the logic does (code bits with 35 ps edges), and
* each code's delays are taken on the first rising and falling input edges
* that follow two others at that code. A step that leaves bits 6..4 alone
* switches caps between nodes 6 and 57 only (code0 and code1 on 30 and 33,
* code2 on 14 and 49, code3 on 6, 22, 41 and 57): it waits for the last taken
* edge to pass the last of them, and the next code's taken edges follow two that
* reach the first of them after the step settles. Any other step waits for the
* taken edges to leave the line, and the next code's follow two that enter after
* it settles. Due times come from isolated edges at codes 127 and 0, each from
* its operating point. Each output edge is searched for within half a period of
* the delay found at the previous code. An edge missing there, an edge still in
* the line at the next step, or a count of output edges that differs from the
* input's over the sweep is bad. Crossings are found with vector arithmetic
* rather than meas, so that the log carries no figures other than the three
* below.
* At rest ck0 and ck90 are low, the coil current steady and ck high, so the
* spine's first edge falls.

* KLU, and a starting guess for the line: without either, each operating point
* fell back on gmin and source stepping, and the sparse solver then took twice
* the time for every transient point
.option klu
.nodeset v(xline.in1)=0 v(xline.in2)={vdd}
.nodeset v(xline.n1)=0 v(xline.n2)={vdd} v(xline.n3)=0 v(xline.n4)={vdd}
.nodeset v(xline.n5)=0 v(xline.n6)={vdd} v(xline.n7)=0 v(xline.n8)={vdd}
.nodeset v(xline.n9)=0 v(xline.n10)={vdd} v(xline.n11)=0 v(xline.n12)={vdd}
.nodeset v(xline.n13)=0 v(xline.n14)={vdd} v(xline.n15)=0 v(xline.n16)={vdd}
.nodeset v(xline.n17)=0 v(xline.n18)={vdd} v(xline.n19)=0 v(xline.n20)={vdd}
.nodeset v(xline.n21)=0 v(xline.n22)={vdd} v(xline.n23)=0 v(xline.n24)={vdd}
.nodeset v(xline.n25)=0 v(xline.n26)={vdd} v(xline.n27)=0 v(xline.n28)={vdd}
.nodeset v(xline.n29)=0 v(xline.n30)={vdd} v(xline.n31)=0 v(xline.n32)={vdd}
.nodeset v(xline.n33)=0 v(xline.n34)={vdd} v(xline.n35)=0 v(xline.n36)={vdd}
.nodeset v(xline.n37)=0 v(xline.n38)={vdd} v(xline.n39)=0 v(xline.n40)={vdd}
.nodeset v(xline.n41)=0 v(xline.n42)={vdd} v(xline.n43)=0 v(xline.n44)={vdd}
.nodeset v(xline.n45)=0 v(xline.n46)={vdd} v(xline.n47)=0 v(xline.n48)={vdd}
.nodeset v(xline.n49)=0 v(xline.n50)={vdd} v(xline.n51)=0 v(xline.n52)={vdd}
.nodeset v(xline.n53)=0 v(xline.n54)={vdd} v(xline.n55)=0 v(xline.n56)={vdd}
.nodeset v(xline.n57)=0 v(xline.n58)={vdd} v(xline.n59)=0 v(xline.n60)={vdd}
.nodeset v(xline.n61)=0 v(xline.n62)={vdd} v(xline.n63)=0 v(xline.n64)={vdd}
.nodeset v(xline.n65)=0 v(out)={vdd}

* the clock receiver's latches hold ck high through the operating point, as
* the steady coil current left them; as .nodeset they can be lost in gmin
* stepping, and the shunts and the coil ports' guess let the clamp diodes
* converge at -40 C
.ic v(xcamp.y1)=0 v(xcamp.y2)={vdd} v(xcamp.z1)={vdd} v(xcamp.z2)=0
.ic v(ck)={vdd} v(ckb)=0 v(in)={vdd}
.nodeset v(ctxp)=0.6 v(ctxn)=0.6 v(crxp)=0.7 v(crxn)=0.7
.option rshunt=1e10

vsup vdd 0 {vdd}

* transmit die: ck0 and ck90 in quadrature, the clock driver and its coil
vck0 ck0_source 0 pulse(0 {vdd} 100p 35p 35p 590p 1250p)
rck0 ck0_source ck0 100
vck90 ck90_source 0 pulse(0 {vdd} 412.5p 35p 35p 590p 1250p)
rck90 ck90_source ck90 100
xckd ck0 ck90 ctxp ctxn vdd 0 clk_driver
xcpc ctxp vdd 0 coil_clamp
xcnc ctxn vdd 0 coil_clamp
xchc ctxp ctxn crxp crxn ca1p ca1n ca2p ca2n coils
rca1 ca1p ca1n 500
rca2 ca2p ca2n 500
.include $ROOT/channel/coils.sp

* receive die: clock receiver, spine with the fifteen other lanes' line inputs
xcprc crxp vdd 0 coil_clamp
xcnrc crxn vdd 0 coil_clamp
xbiasc vbnc vcmc vdd 0 rx_bias
xcamp crxp crxn ck ckb vbnc vcmc vdd 0 clk_rx_amp
xspine ck in vdd 0 clk_spine
xolp other in vdd vdd sg13_lv_pmos w=0.95u l=0.13u m=15
xoln other in 0 0 sg13_lv_nmos w=0.5u l=0.13u m=15
xolw other 0 cparasitic c=60f

* this lane
xline in out code6 code5 code4 code3 code2 code1 code0 vdd 0 deskew_line
xdiv out phi phq vdd 0 rx_div2

* divider loads, one timing-block input each
xlip li phi vdd vdd sg13_lv_pmos w=1u l=0.13u
xlin li phi 0 0 sg13_lv_nmos w=0.6u l=0.13u
xlqp lq phq vdd vdd sg13_lv_pmos w=1u l=0.13u
xlqn lq phq 0 0 sg13_lv_nmos w=0.6u l=0.13u

* code bits through 1 kohm, set below
vb0 s0 0 pwl(0 0 1 0)
rb0 s0 code0 1k
vb1 s1 0 pwl(0 0 1 0)
rb1 s1 code1 1k
vb2 s2 0 pwl(0 0 1 0)
rb2 s2 code2 1k
vb3 s3 0 pwl(0 0 1 0)
rb3 s3 code3 1k
vb4 s4 0 pwl(0 0 1 0)
rb4 s4 code4 1k
vb5 s5 0 pwl(0 0 1 0)
rb5 s5 code5 1k
vb6 s6 0 pwl(0 0 1 0)
rb6 s6 code6 1k

.control
save v(in) v(out) v(xline.n5) v(xline.n13) v(xline.n29) v(xline.n34) v(xline.n50) v(xline.n58)
let supply = @vsup[dc]
let lag = 412.5e-12
let half = supply / 2
let period = 625e-12
let edge = 35e-12
* settling of a code step; margin on a due edge
let settle = 300e-12
let margin = 50e-12

* isolated edges at codes 127 and 0, each from its operating point, from one
* rise of ck0 with ck90 held low: delays from the spine's first edge to the
* output and to the nodes either side of the switched caps
alter @vck0[pulse] = [ 0 $&supply 100p 35p 35p 20n 40n ]
alter @vck90[pulse] = [ 0 0 412.5p 35p 35p 20n 40n ]
let isoout = 0 * vector(2)
let iso5 = 0 * vector(2)
let iso13 = 0 * vector(2)
let iso29 = 0 * vector(2)
let iso34 = 0 * vector(2)
let iso50 = 0 * vector(2)
let iso58 = 0 * vector(2)
let tstop = 9e-9
let pass = 0
while pass lt 2
  let level = supply * (1 - pass)
  alter @vb0[pwl] = [ 0 $&level 1 $&level ]
  alter @vb1[pwl] = [ 0 $&level 1 $&level ]
  alter @vb2[pwl] = [ 0 $&level 1 $&level ]
  alter @vb3[pwl] = [ 0 $&level 1 $&level ]
  alter @vb4[pwl] = [ 0 $&level 1 $&level ]
  alter @vb5[pwl] = [ 0 $&level 1 $&level ]
  alter @vb6[pwl] = [ 0 $&level 1 $&level ]
  tran 10p $&tstop
  let np = length(time)
  let last = np - 1
  let prev = np - 2
  let ta = time[0,$&prev]
  let tb = time[1,$&last]
  let vx = v(in)
  let lo = vx[0,$&prev]
  let hi = vx[1,$&last]
  let up = (lo lt half) * (hi ge half) + (lo ge half) * (hi lt half)
  let cin = vecmin(up * (ta + (half - lo) * (tb - ta) / (hi - lo + 1e-12)) + (1 - up))
  let vx = v(out)
  let lo = vx[0,$&prev]
  let hi = vx[1,$&last]
  let up = (lo lt half) * (hi ge half) + (lo ge half) * (hi lt half)
  let c0 = vecmin(up * (ta + (half - lo) * (tb - ta) / (hi - lo + 1e-12)) + (1 - up))
  let vx = v(xline.n5)
  let lo = vx[0,$&prev]
  let hi = vx[1,$&last]
  let up = (lo lt half) * (hi ge half) + (lo ge half) * (hi lt half)
  let c1 = vecmin(up * (ta + (half - lo) * (tb - ta) / (hi - lo + 1e-12)) + (1 - up))
  let vx = v(xline.n13)
  let lo = vx[0,$&prev]
  let hi = vx[1,$&last]
  let up = (lo lt half) * (hi ge half) + (lo ge half) * (hi lt half)
  let c2 = vecmin(up * (ta + (half - lo) * (tb - ta) / (hi - lo + 1e-12)) + (1 - up))
  let vx = v(xline.n29)
  let lo = vx[0,$&prev]
  let hi = vx[1,$&last]
  let up = (lo lt half) * (hi ge half) + (lo ge half) * (hi lt half)
  let c3 = vecmin(up * (ta + (half - lo) * (tb - ta) / (hi - lo + 1e-12)) + (1 - up))
  let vx = v(xline.n34)
  let lo = vx[0,$&prev]
  let hi = vx[1,$&last]
  let up = (lo lt half) * (hi ge half) + (lo ge half) * (hi lt half)
  let c4 = vecmin(up * (ta + (half - lo) * (tb - ta) / (hi - lo + 1e-12)) + (1 - up))
  let vx = v(xline.n50)
  let lo = vx[0,$&prev]
  let hi = vx[1,$&last]
  let up = (lo lt half) * (hi ge half) + (lo ge half) * (hi lt half)
  let c5 = vecmin(up * (ta + (half - lo) * (tb - ta) / (hi - lo + 1e-12)) + (1 - up))
  let vx = v(xline.n58)
  let lo = vx[0,$&prev]
  let hi = vx[1,$&last]
  let up = (lo lt half) * (hi ge half) + (lo ge half) * (hi lt half)
  let c6 = vecmin(up * (ta + (half - lo) * (tb - ta) / (hi - lo + 1e-12)) + (1 - up))
  set c0 = "$&c0"
  set c1 = "$&c1"
  set c2 = "$&c2"
  set c3 = "$&c3"
  set c4 = "$&c4"
  set c5 = "$&c5"
  set c6 = "$&c6"
  set cin = "$&cin"
  setplot const
  destroy all
  if ($c0 gt 1e-7) + ($cin gt 1e-7)
    echo deskew bench failed: no isolated spine or output edge
    quit 1
  end
  let isoout[pass] = $c0 - $cin
  let iso5[pass] = $c1 - $cin
  let iso13[pass] = $c2 - $cin
  let iso29[pass] = $c3 - $cin
  let iso34[pass] = $c4 - $cin
  let iso50[pass] = $c5 - $cin
  let iso58[pass] = $c6 - $cin
  let tstop = $c0 + 0.5e-9
  let pass = pass + 1
end
if (vecmax(isoout) gt 1e-7) + (isoout[1] ge isoout[0]) + (isoout[1] le 0) + (vecmax(iso58) gt 1e-7) + (vecmin(iso5) le 0)
  echo deskew bench failed: no isolated edge at code 127 or 0
  quit 1
end

* the spine's grid of rising edges, from the first rise after 3 ns in a short
* run of the running clock; the clock path settles into its phase over its
* first edges, which the isolated edge does not show
alter @vck0[pulse] = [ 0 $&supply 100p 35p 35p 590p 1250p ]
alter @vck90[pulse] = [ 0 $&supply $&lag 35p 35p 590p 1250p ]
tran 10p 4.5n
let np = length(time)
let last = np - 1
let prev = np - 2
let ta = time[0,$&prev]
let tb = time[1,$&last]
let vx = v(in)
let lo = vx[0,$&prev]
let hi = vx[1,$&last]
let w = (lo lt half) * (hi ge half) * (ta gt 3e-9)
let rise = vecmin(w * (ta + (half - lo) * (tb - ta) / (hi - lo + 1e-12)) + (1 - w))
set rise = "$&rise"
setplot const
destroy all
if $rise gt 1e-7
  echo deskew bench failed: the spine does not rise between 3 and 4.5 ns
  quit 1
end
let first = $rise - 2 * period

* schedule: step times, taken input edges, and the last node that the
* taken edges pass before the next step (0: the output)
let step = 0 * vector(128)
let inr = 0 * vector(128)
let inf = 0 * vector(128)
let past = 0 * vector(128)
let inr[127] = first + 2 * period
let inf[127] = inr[127] + period / 2
let idx = 127
while idx gt 0
  let late = inr[idx]
  if inf[idx] gt late
    let late = inf[idx]
  end
  let bit = 0
  let weight = 1
  while (floor(idx / weight) - 2 * floor(idx / (2 * weight))) eq 0
    let bit = bit + 1
    let weight = 2 * weight
  end
  let pre = 0
  let post = isoout[1] + (isoout[0] - isoout[1]) * idx / 127
  if bit lt 4
    let past[idx] = 34
    let pre = iso29[1] + (iso29[0] - iso29[1]) * (idx - 1) / 127
    let post = iso34[1] + (iso34[0] - iso34[1]) * idx / 127
  end
  if bit eq 2
    let past[idx] = 50
    let pre = iso13[1] + (iso13[0] - iso13[1]) * (idx - 1) / 127
    let post = iso50[1] + (iso50[0] - iso50[1]) * idx / 127
  end
  if bit eq 3
    let past[idx] = 58
    let pre = iso5[1] + (iso5[0] - iso5[1]) * (idx - 1) / 127
    let post = iso58[1] + (iso58[0] - iso58[1]) * idx / 127
  end
  let s = late + post + margin
  let h = s + settle - pre + margin
  if h lt (late + period / 2)
    let h = late + period / 2
  end
  let k = ceil((h - first) / (period / 2) - 1e-6)
  let h = first + k * period / 2
  let odd = k - 2 * floor(k / 2)
  let step[idx - 1] = s
  let inr[idx - 1] = h + period + odd * period / 2
  let inf[idx - 1] = h + period + (1 - odd) * period / 2
  let idx = idx - 1
end
let late = inr[0]
if inf[0] gt late
  let late = inf[0]
end
let tstop = late + isoout[1] + margin

* code bits, a 35 ps edge at each step, 510 points a bit
let pw = 0 * vector(7 * 510)
let bit = 0
let weight = 1
while bit lt 7
  let lev = supply * (floor(127 / weight) - 2 * floor(127 / (2 * weight)))
  let j = 510 * bit
  let pw[j + 1] = lev
  let j = j + 2
  let idx = 126
  while idx ge 0
    let new = supply * (floor(idx / weight) - 2 * floor(idx / (2 * weight)))
    let pw[j] = step[idx]
    let pw[j + 1] = lev
    let pw[j + 2] = step[idx] + edge
    let pw[j + 3] = new
    let lev = new
    let j = j + 4
    let idx = idx - 1
  end
  let weight = 2 * weight
  let bit = bit + 1
end
alter @vb0[pwl] = pw[0,509]
alter @vb1[pwl] = pw[510,1019]
alter @vb2[pwl] = pw[1020,1529]
alter @vb3[pwl] = pw[1530,2039]
alter @vb4[pwl] = pw[2040,2549]
alter @vb5[pwl] = pw[2550,3059]
alter @vb6[pwl] = pw[3060,3569]

tran 10p $&tstop
let np = length(time)
let last = np - 1
let prev = np - 2
let ta = time[0,$&prev]
let tb = time[1,$&last]
let vx = v(in)
let lo = vx[0,$&prev]
let hi = vx[1,$&last]
let tci = ta + (half - lo) * (tb - ta) / (hi - lo + 1e-12)
let upi = (lo lt half) * (hi ge half)
let dni = (lo ge half) * (hi lt half)
let vx = v(out)
let lo = vx[0,$&prev]
let hi = vx[1,$&last]
let tco = ta + (half - lo) * (tb - ta) / (hi - lo + 1e-12)
let upo = (lo lt half) * (hi ge half)
let dno = (lo ge half) * (hi lt half)
let vx = v(xline.n5)
let lo = vx[0,$&prev]
let hi = vx[1,$&last]
let tc5 = ta + (half - lo) * (tb - ta) / (hi - lo + 1e-12)
let x5 = (lo lt half) * (hi ge half) + (lo ge half) * (hi lt half)
let vx = v(xline.n13)
let lo = vx[0,$&prev]
let hi = vx[1,$&last]
let tc13 = ta + (half - lo) * (tb - ta) / (hi - lo + 1e-12)
let x13 = (lo lt half) * (hi ge half) + (lo ge half) * (hi lt half)
let vx = v(xline.n29)
let lo = vx[0,$&prev]
let hi = vx[1,$&last]
let tc29 = ta + (half - lo) * (tb - ta) / (hi - lo + 1e-12)
let x29 = (lo lt half) * (hi ge half) + (lo ge half) * (hi lt half)
let vx = v(xline.n34)
let lo = vx[0,$&prev]
let hi = vx[1,$&last]
let tc34 = ta + (half - lo) * (tb - ta) / (hi - lo + 1e-12)
let x34 = (lo lt half) * (hi ge half) + (lo ge half) * (hi lt half)
let vx = v(xline.n50)
let lo = vx[0,$&prev]
let hi = vx[1,$&last]
let tc50 = ta + (half - lo) * (tb - ta) / (hi - lo + 1e-12)
let x50 = (lo lt half) * (hi ge half) + (lo ge half) * (hi lt half)
let vx = v(xline.n58)
let lo = vx[0,$&prev]
let hi = vx[1,$&last]
let tc58 = ta + (half - lo) * (tb - ta) / (hi - lo + 1e-12)
let x58 = (lo lt half) * (hi ge half) + (lo ge half) * (hi lt half)

* each code's delays, and whether its taken edges had passed the step's last
* node (or left the line) before the step, and the next code's first two edges
* reached its first node after the step settled
let dr = 0 * vector(128)
let df = 0 * vector(128)
let late = 0 * vector(128)
let refr = isoout[0]
let reff = isoout[0]
let idx = 127
while idx ge 0
  let w = upi * (ta gt (inr[idx] - 100e-12)) * (ta lt (inr[idx] + 100e-12))
  let ri = vecmin(w * tci + (1 - w))
  let w = dni * (ta gt (inf[idx] - 100e-12)) * (ta lt (inf[idx] + 100e-12))
  let fi = vecmin(w * tci + (1 - w))
  let w = upo * (ta gt (ri + refr - period / 2)) * (ta lt (ri + refr + period / 2))
  let ro = vecmin(w * tco + (1 - w))
  let w = dno * (ta gt (fi + reff - period / 2)) * (ta lt (fi + reff + period / 2))
  let fo = vecmin(w * tco + (1 - w))
  let dr[idx] = ro - ri
  let df[idx] = fo - fi
  if (dr[idx] lt 1e-7) * (df[idx] lt 1e-7)
    let refr = dr[idx]
    let reff = df[idx]
  end
  if idx eq 127
    let ends = vector(4)
    let ends[0] = ri
    let ends[1] = ro
    let ends[2] = fi
    let ends[3] = fo
  end
  let lastin = ri
  if fi gt ri
    let lastin = fi
  end
  if idx gt 0
    let h = (inr[idx - 1] + inf[idx - 1]) / 2 - 5 * period / 4
    let passed = ro
    if fo gt ro
      let passed = fo
    end
    let entered = h
    if past[idx] gt 0
      if past[idx] eq 34
        let due = lastin + iso34[1] + (iso34[0] - iso34[1]) * idx / 127
        let w = x34 * (ta gt (due - period / 4)) * (ta lt (due + period / 4))
        let passed = vecmin(w * tc34 + (1 - w))
        let due = h + iso29[1] + (iso29[0] - iso29[1]) * (idx - 1) / 127
        let w = x29 * (ta gt (due - period / 4)) * (ta lt (due + period / 4))
        let entered = vecmin(w * tc29 + (1 - w))
      end
      if past[idx] eq 50
        let due = lastin + iso50[1] + (iso50[0] - iso50[1]) * idx / 127
        let w = x50 * (ta gt (due - period / 4)) * (ta lt (due + period / 4))
        let passed = vecmin(w * tc50 + (1 - w))
        let due = h + iso13[1] + (iso13[0] - iso13[1]) * (idx - 1) / 127
        let w = x13 * (ta gt (due - period / 4)) * (ta lt (due + period / 4))
        let entered = vecmin(w * tc13 + (1 - w))
      end
      if past[idx] eq 58
        let due = lastin + iso58[1] + (iso58[0] - iso58[1]) * idx / 127
        let w = x58 * (ta gt (due - period / 4)) * (ta lt (due + period / 4))
        let passed = vecmin(w * tc58 + (1 - w))
        let due = h + iso5[1] + (iso5[0] - iso5[1]) * (idx - 1) / 127
        let w = x5 * (ta gt (due - period / 4)) * (ta lt (due + period / 4))
        let entered = vecmin(w * tc5 + (1 - w))
      end
    end
    let late[idx] = (passed gt step[idx - 1]) + (entered lt (step[idx - 1] + settle))
  end
  let idx = idx - 1
end

* as many output edges as input edges from the first taken edges to the last
let w = upi * (tci gt (ends[0] - 1e-12)) * (tci lt (ri + 1e-12))
let ni = mean(w) * length(w)
let w = upo * (tco gt (ends[1] - 1e-12)) * (tco lt (ro + 1e-12))
let miss = abs(ni - mean(w) * length(w))
let w = dni * (tci gt (ends[2] - 1e-12)) * (tci lt (fi + 1e-12))
let ni = mean(w) * length(w)
let w = dno * (tco gt (ends[3] - 1e-12)) * (tco lt (fo + 1e-12))
let miss = miss + abs(ni - mean(w) * length(w))

let bad = (dr gt 1e-7) + (df gt 1e-7) + (dr le 0) + (df le 0) + late
let nbad = mean(bad gt 0) * 128 + nint(miss)
if nbad gt 0
  echo deskew bench failed: $&nbad codes with an output edge missing or late or a miscount
else
  let stepr = vecmax(abs(dr[1,127] - dr[0,126]))
  let stepf = vecmax(abs(df[1,127] - df[0,126]))
  let step_ps = 1e12 * stepr
  if stepf gt stepr
    let step_ps = 1e12 * stepf
  end
  let range_ps = 1e12 * (dr[127] - dr[0])
  if df[127] - df[0] lt dr[127] - dr[0]
    let range_ps = 1e12 * (df[127] - df[0])
  end
  let delay0_ps = 0.5e12 * (dr[0] + df[0])
  echo step_ps = $&step_ps
  echo range_ps = $&range_ps
  echo delay0_ps = $&delay0_ps
end
.endc
.end
