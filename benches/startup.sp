tyresamplebank startup: bias start-up from supply ramps and a power-down
*=====================================================================
* startup.sp   bias start-up from supply ramps and from PD falling
*=====================================================================
.include cells/tsb_bias.spice
.include cells/tsb_readamp.spice
.include cells/tsb_trimdac.spice
.include cells/tsb_power.spice

*---------------------------------------------------------------------
* bias with its loads and probes
*---------------------------------------------------------------------
.subckt start_case VDD IP IN VSS PD PDN
XBIAS  VBP   VBN   PD    PDN   VDD   VSS   tsb_bias
VCM    VCM   VSS   {vcm}
XAMP   VCM   SUM   SUM   VDD   VBP   TA    TB    PD    PDN   VDD   VSS   tsb_readamp
XDAC   VCM   VSS   VSS   VSS   VSS   VSS   VBP   VBN   TA    TB    PD    PDN   VDD   VSS   tsb_trimdac
CSUM   SUM   VSS   0.6p
XPP    IP    VBP   VDD   VDD   sg13_hv_pmos w=20u l=2u         ; VBP probe
XPN    IN    VBN   VSS   VSS   sg13_hv_nmos w=2u  l=2u         ; VBN probe
.ends start_case

*---------------------------------------------------------------------
* ramps
*---------------------------------------------------------------------
VFAST  vfast 0     pwl(0 0 1u {vdd})
VSLOW  vslow 0     pwl(0 0 100u {vdd})
* probes run at 1 V drain-source, so supply steps do not move them
VOFAST vfast pdfast 1
VOSLOW vslow pdslow 1
VPFAST ipfast pdfast 0
VPSLOW ipslow pdslow 0
VNDRN  ndrain 0     1
VNFAST ndrain infast 0
VNSLOW ndrain inslow 0
XFAST  vfast ipfast infast 0   0     vfast start_case
XSLOW  vslow ipslow inslow 0   0     vslow start_case

*---------------------------------------------------------------------
* power-down with the supply up, PD falling at 20 us
*---------------------------------------------------------------------
* PD is high from the start, so the bias is held in its zero state
* before the fall, as after a sleep.
VWAKE  vwake 0     {vdd}
VPDSRC pds   0     pwl(0 {vdd} 20u {vdd} 20.001u 0)
RPD    pds   pd    100
XPOWER pd    0     0     vwake wrg   rdg   pdq   pdqn  vwake 0     tsb_power
VOWAKE vwake pdwake 1
VPWAKE ipwake pdwake 0
VNWAKE ndrain inwake 0
XWAKE  vwake ipwake inwake 0   pdq   pdqn  start_case

.options method=gear reltol=1e-4
.control
set noaskquit
save v(vfast) v(vslow) v(vwake) v(pd) i(vpfast) i(vpslow) i(vpwake) i(vnfast) i(vnslow) i(vnwake)
tran 10n 140u 0 50n

* Each time runs from the supply's 90% point, or PD's 10% point on its
* fall, to the last sample outside the 2% band of the VBP or VBN probe
* current, taken from the vectors so that no measure can fail or keep an
* old value.
let last = length(time) - 1
let up_fast = v(vfast)
let up_slow = v(vslow)
let up_wake = v(vwake) - v(pd)
foreach ramp fast slow wake
  let up = up_$ramp
  let vend = up[last]
  let ipend = i(vp$ramp)[last]
  let inend = i(vn$ramp)[last]
  let late = up lt 0.9*vend
  let t90 = vecmax(time*late)
  let outside = (abs(i(vp$ramp)/ipend - 1) gt 0.02) or (abs(i(vn$ramp)/inend - 1) gt 0.02)
  let tlast = vecmax(time*outside)
  let start_$ramp = (tlast - t90)*1e6
  if start_$ramp < 0
    let start_$ramp = 0
  end

* a probe that ends without current, or still moves at the end, fails
  if ipend < 1e-6
    let start_$ramp = 999
  end
  if inend < 1e-6
    let start_$ramp = 999
  end
  if tlast > 130u
    let start_$ramp = 999
  end
  let ibias_$ramp = ipend*1e6
end

* the wake case counts only if the bias was off before PD fell
let asleep = (time gt 10u) and (time lt 19u)
let ibias_sleep = vecmax(abs(i(vpwake))*asleep)*1e6
if ibias_sleep > 0.02*ibias_wake
  let start_wake = 999
end

let start_us = start_fast
if start_slow > start_us
  let start_us = start_slow
end
if start_wake > start_us
  let start_us = start_wake
end
echo "start_fast_us = $&start_fast"
echo "start_slow_us = $&start_slow"
echo "start_wake_us = $&start_wake"
echo "ibias_sleep_ua = $&ibias_sleep"
echo "start_us = $&start_us"
echo "ibias_vbp_ua = $&ibias_fast"
.endc
.end
