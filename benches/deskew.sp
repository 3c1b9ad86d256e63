Deskew line delay against code, both clock edges
* A 1.6 GHz clock (35 ps edges, 100 ohm source) drives the line, which is loaded
* by a divider. One transient of the running line steps the code down from 127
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

* KLU, and a starting guess for the line: without either, each operating point
* fell back on gmin and source stepping, and the sparse solver then took twice
* the time for every transient point
.option klu
.nodeset v(xline.n1)={vdd} v(xline.n2)=0 v(xline.n3)={vdd} v(xline.n4)=0
.nodeset v(xline.n5)={vdd} v(xline.n6)=0 v(xline.n7)={vdd} v(xline.n8)=0
.nodeset v(xline.n9)={vdd} v(xline.n10)=0 v(xline.n11)={vdd} v(xline.n12)=0
.nodeset v(xline.n13)={vdd} v(xline.n14)=0 v(xline.n15)={vdd} v(xline.n16)=0
.nodeset v(xline.n17)={vdd} v(xline.n18)=0 v(xline.n19)={vdd} v(xline.n20)=0
.nodeset v(xline.n21)={vdd} v(xline.n22)=0 v(xline.n23)={vdd} v(xline.n24)=0
.nodeset v(xline.n25)={vdd} v(xline.n26)=0 v(xline.n27)={vdd} v(xline.n28)=0
.nodeset v(xline.n29)={vdd} v(xline.n30)=0 v(xline.n31)={vdd} v(xline.n32)=0
.nodeset v(xline.n33)={vdd} v(xline.n34)=0 v(xline.n35)={vdd} v(xline.n36)=0
.nodeset v(xline.n37)={vdd} v(xline.n38)=0 v(xline.n39)={vdd} v(xline.n40)=0
.nodeset v(xline.n41)={vdd} v(xline.n42)=0 v(xline.n43)={vdd} v(xline.n44)=0
.nodeset v(xline.n45)={vdd} v(xline.n46)=0 v(xline.n47)={vdd} v(xline.n48)=0
.nodeset v(xline.n49)={vdd} v(xline.n50)=0 v(xline.n51)={vdd} v(xline.n52)=0
.nodeset v(xline.n53)={vdd} v(xline.n54)=0 v(xline.n55)={vdd} v(xline.n56)=0
.nodeset v(xline.n57)={vdd} v(xline.n58)=0 v(xline.n59)={vdd} v(xline.n60)=0
.nodeset v(xline.n61)={vdd} v(xline.n62)=0 v(xline.n63)={vdd} v(xline.n64)=0
.nodeset v(xline.n65)={vdd} v(out)=0

vsup vdd 0 {vdd}
vclk src 0 pulse(0 {vdd} 100p 35p 35p 277.5p 625p)
rsrc src in 100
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
let half = supply / 2
let period = 625e-12
let edge = 35e-12
* first input crossing; settling of a code step; margin on a due edge
let first = 117.5e-12
let settle = 300e-12
let margin = 50e-12

* isolated rising edges at codes 127 and 0, each from its operating point:
* delays to the output and to the nodes either side of the switched caps
alter @vclk[pulse] = [ 0 $&supply 100p 35p 35p 20n 40n ]
let isoout = 0 * vector(2)
let iso5 = 0 * vector(2)
let iso13 = 0 * vector(2)
let iso29 = 0 * vector(2)
let iso34 = 0 * vector(2)
let iso50 = 0 * vector(2)
let iso58 = 0 * vector(2)
let tstop = 7e-9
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
  setplot const
  destroy all
  if $c0 gt 1e-7
    echo deskew bench failed: no isolated output edge
    quit 1
  end
  let isoout[pass] = $c0 - first
  let iso5[pass] = $c1 - first
  let iso13[pass] = $c2 - first
  let iso29[pass] = $c3 - first
  let iso34[pass] = $c4 - first
  let iso50[pass] = $c5 - first
  let iso58[pass] = $c6 - first
  let tstop = $c0 + 0.5e-9
  let pass = pass + 1
end
alter @vclk[pulse] = [ 0 $&supply 100p 35p 35p 277.5p 625p ]
if (vecmax(isoout) gt 1e-7) + (isoout[1] ge isoout[0]) + (isoout[1] le 0) + (vecmax(iso58) gt 1e-7) + (vecmin(iso5) le 0)
  echo deskew bench failed: no isolated edge at code 127 or 0
  quit 1
end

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
