tyresamplebank trim_lsb: trim step over temperature
*=====================================================================
* trim_lsb.sp   trim step over temperature, input referred
*=====================================================================
.include cells/tsb_bias.spice
.include cells/tsb_readamp.spice
.include cells/tsb_trimdac.spice

*---------------------------------------------------------------------
* amplifier in reset with bias and trim
*---------------------------------------------------------------------
VDD    vdd   0     {vdd}
VCM    vcm   0     {vcm}
XBIAS  vbp   vbn   0     vdd   vdd   0     tsb_bias
XAMP   vcm   sum   sum   vdd   vbp   ta    tb    0     vdd   vdd   0     tsb_readamp
XDAC   vcm   trim4 trim3 trim2 trim1 trim0 vbp vbn ta  tb    0     vdd   vdd   0     tsb_trimdac
CSUM   sum   0     0.6p
VT4    trim4 0     0
VT3    trim3 0     0
VT2    trim2 0     0
VT1    trim1 0     0
VT0    trim0 0     0

* A step is a few hundred microvolts of OUT, so the operating point is
* solved well below the default tolerance.
.options reltol=1e-5 vntol=1e-8 abstol=1e-13
.nodeset v(vbp)={vdd-1} v(vbn)=0.9 v(sum)={vcm} v(ta)=1 v(tb)=1

*---------------------------------------------------------------------
* codes 0, +1, -1, +15, -15 at -40, 27 and 125 C
*---------------------------------------------------------------------
.control
set noaskquit
op
let supply = v(vdd)
set high = "$&supply"
setplot const
let out = vector(15)
let n = 0

* out[5*t + c], t over -40, 27, 125 C and c over 0, +1, -1, +15, -15
foreach celsius -40 27 125
  option temp=$celsius
  foreach code 0 1 2 3 4
    alter vt4 dc = 0
    alter vt3 dc = 0
    alter vt2 dc = 0
    alter vt1 dc = 0
    alter vt0 dc = 0
    if $code > 0
      alter vt0 dc = $high
    end
    if $code > 2
      alter vt3 dc = $high
      alter vt2 dc = $high
      alter vt1 dc = $high
    end
    if $code = 2
      alter vt4 dc = $high
    end
    if $code = 4
      alter vt4 dc = $high
    end
    let const.out[const.n] = 1e3
    op
    let const.out[const.n] = v(sum)
    let const.n = const.n + 1
    destroy
  end
end
setplot const

* steps in uV, positive in the direction of the code
let p1  = vector(3)
let m1  = vector(3)
let p15 = vector(3)
let m15 = vector(3)
let t = 0
while t < 3
  let p1[t]  = (out[5*t+1] - out[5*t])*1e6
  let m1[t]  = (out[5*t] - out[5*t+2])*1e6
  let p15[t] = (out[5*t+3] - out[5*t])*1e6/15
  let m15[t] = (out[5*t] - out[5*t+4])*1e6/15
  let t = t + 1
end
let lsb27_uv = (p1[1] + m1[1] + p15[1] + m15[1])/4
let range_p_mv = p15[1]*15e-3
let range_m_mv = m15[1]*15e-3
let lsb_p1_27_uv = p1[1]
let lsb_m1_27_uv = m1[1]
let lsb_p15_27_uv = p15[1]
let lsb_m15_27_uv = m15[1]
let ratio_p1_m40 = p1[0]/p1[1]
let ratio_p1_125 = p1[2]/p1[1]
let ratio_m1_m40 = m1[0]/m1[1]
let ratio_m1_125 = m1[2]/m1[1]
let ratio_p15_m40 = p15[0]/p15[1]
let ratio_p15_125 = p15[2]/p15[1]
let ratio_m15_m40 = m15[0]/m15[1]
let ratio_m15_125 = m15[2]/m15[1]
let errors = vector(8)
let errors[0] = abs(ratio_p1_m40 - 1)
let errors[1] = abs(ratio_p1_125 - 1)
let errors[2] = abs(ratio_m1_m40 - 1)
let errors[3] = abs(ratio_m1_125 - 1)
let errors[4] = abs(ratio_p15_m40 - 1)
let errors[5] = abs(ratio_p15_125 - 1)
let errors[6] = abs(ratio_m15_m40 - 1)
let errors[7] = abs(ratio_m15_125 - 1)
let worst_ratio_error_pct = vecmax(errors)*100

* A failed operating point leaves its 1 kV mark in out, and a missing or
* reversed step fails too.
if vecmax(out) > 10
  let worst_ratio_error_pct = 999
end
if vecmin(p1) < 50
  let worst_ratio_error_pct = 999
end
if vecmin(m1) < 50
  let worst_ratio_error_pct = 999
end
if vecmin(p15) < 50
  let worst_ratio_error_pct = 999
end
if vecmin(m15) < 50
  let worst_ratio_error_pct = 999
end
print lsb27_uv range_p_mv range_m_mv
print lsb_p1_27_uv lsb_m1_27_uv lsb_p15_27_uv lsb_m15_27_uv
print ratio_p1_m40 ratio_p1_125 ratio_m1_m40 ratio_m1_125
print ratio_p15_m40 ratio_p15_125 ratio_m15_m40 ratio_m15_125
print worst_ratio_error_pct
.endc
.end
