Deskew line delay against code, both clock edges
* A 1.6 GHz clock (35 ps edges, 100 ohm source) drives the line, which is loaded
* by a divider. The code steps down from 127 to 0, each code from its own
* operating point. Delays are taken on the third input edge, so that the edge
* follows two others at the same code as in a running line (at ss the second
* edge is still up to 2.4 ps off), and each output edge is searched for within
* half a period of the delay found at the previous code. Each code stops 70 ps
* after its falling output edge is due at the previous code's delay, and runs
* again 1 ns longer if an edge is missing. Crossings are found with vector
* arithmetic rather than meas, so that the log carries no figures other than the
* three below.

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

* static code bits through 1 kohm
vb0 s0 0 0
rb0 s0 code0 1k
vb1 s1 0 0
rb1 s1 code1 1k
vb2 s2 0 0
rb2 s2 code2 1k
vb3 s3 0 0
rb3 s3 code3 1k
vb4 s4 0 0
rb4 s4 code4 1k
vb5 s5 0 0
rb5 s5 code5 1k
vb6 s6 0 0
rb6 s6 code6 1k

.control
let supply = @vsup[dc]
let half = supply / 2
let nbad = 0
let dr = 0 * vector(128)
let df = 0 * vector(128)

* top code, where no plate floats, from one isolated rising edge
alter vb0 dc = $&supply
alter vb1 dc = $&supply
alter vb2 dc = $&supply
alter vb3 dc = $&supply
alter vb4 dc = $&supply
alter vb5 dc = $&supply
alter vb6 dc = $&supply
alter @vclk[pulse] = [ 0 $&supply 100p 35p 35p 20n 40n ]
tran 10p 7n
let vo = v(out)
let np = length(vo)
let last = np - 1
let prev = np - 2
let lo = vo[0,$&prev]
let hi = vo[1,$&last]
let ta = time[0,$&prev]
let tb = time[1,$&last]
let up = (lo lt half) * (hi ge half)
let tc = ta + (half - lo) * (tb - ta) / (hi - lo + 1e-12)
let first = vecmin(up * tc + (1 - up))
set refr = "$&first"
set reff = "$&first"
setplot const
destroy all
alter @vclk[pulse] = [ 0 $&supply 100p 35p 35p 277.5p 625p ]

let idx = 127
while idx ge 0
  let code = idx
  let weight = 1
  let bit = 0
  while bit lt 7
    let level = supply * (floor(code / weight) - 2 * floor(code / (2 * weight)))
    alter vb$&bit dc = $&level
    let weight = 2 * weight
    let bit = bit + 1
  end
  let tstop = 1.75e-9 + $reff
  let tries = 0
  while tries lt 2
    tran 10p $&tstop
    let vi = v(in)
    let vo = v(out)
    let np = length(vi)
    let last = np - 1
    let prev = np - 2
    let ta = time[0,$&prev]
    let tb = time[1,$&last]
    let lo = vi[0,$&prev]
    let hi = vi[1,$&last]
    let tc = ta + (half - lo) * (tb - ta) / (hi - lo + 1e-12)
    let up = (lo lt half) * (hi ge half) * (ta gt 1.2e-9)
    let inrise = vecmin(up * tc + (1 - up))
    let up = (lo ge half) * (hi lt half) * (ta gt 1.5e-9)
    let infall = vecmin(up * tc + (1 - up))
    let lo = vo[0,$&prev]
    let hi = vo[1,$&last]
    let tc = ta + (half - lo) * (tb - ta) / (hi - lo + 1e-12)
    let up = (lo lt half) * (hi ge half) * (ta gt (inrise + $refr - 312.5e-12))
    let outrise = vecmin(up * tc + (1 - up))
    let up = (lo ge half) * (hi lt half) * (ta gt (infall + $reff - 312.5e-12))
    let outfall = vecmin(up * tc + (1 - up))
    let delr = outrise - inrise
    let delf = outfall - infall
    set newr = "$&delr"
    set newf = "$&delf"
    setplot const
    destroy all
    let tries = tries + 1 + (($newr lt 1e-7) * ($newf lt 1e-7))
    let tstop = tstop + 1e-9
  end
  let dr[idx] = $newr
  let df[idx] = $newf
  if (dr[idx] lt 1e-7) * (df[idx] lt 1e-7)
    set refr = "$newr"
    set reff = "$newf"
  end
  let idx = idx - 1
end

let bad = (dr gt 1e-7) + (df gt 1e-7) + (dr le 0) + (df le 0)
let nbad = vecmax(bad)
if nbad gt 0
  echo deskew bench failed: an output edge was not found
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
