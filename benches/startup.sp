tyresamplebank startup: bias start-up from supply ramps
*=====================================================================
* startup.sp   bias start-up from 1 us and 100 us supply ramps
*=====================================================================
.include cells/tsb_bias.spice
.include cells/tsb_readamp.spice
.include cells/tsb_trimdac.spice

*---------------------------------------------------------------------
* bias with its loads and probes
*---------------------------------------------------------------------
.subckt start_case VDD IP IN VSS
XBIAS  VBP   VBN   VDD   VSS   tsb_bias
VCM    VCM   VSS   {vcm}
XAMP   VCM   SUM   SUM   VDD   VBP   TA    TB    VDD   VSS   tsb_readamp
XDAC   VCM   VSS   VSS   VSS   VSS   VSS   VBP   VBN   TA    TB    VDD   VSS   tsb_trimdac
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
XFAST  vfast ipfast infast 0   start_case
XSLOW  vslow ipslow inslow 0   start_case

.options method=gear reltol=1e-4
.control
set noaskquit
save v(vfast) v(vslow) i(vpfast) i(vpslow) i(vnfast) i(vnslow)
tran 10n 130u 0 50n

* Each time runs from the supply's 90% point to the last sample outside the
* 2% band of the VBP or VBN probe current, taken from the vectors so that no
* measure can fail or keep an old value.
let last = length(time) - 1
foreach ramp fast slow
  let vend = v(v$ramp)[last]
  let ipend = i(vp$ramp)[last]
  let inend = i(vn$ramp)[last]
  let late = v(v$ramp) lt 0.9*vend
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
  if tlast > 120u
    let start_$ramp = 999
  end
  let ibias_$ramp = ipend*1e6
end
let start_us = start_fast
if start_slow > start_us
  let start_us = start_slow
end
echo "start_fast_us = $&start_fast"
echo "start_slow_us = $&start_slow"
echo "start_us = $&start_us"
echo "ibias_vbp_ua = $&ibias_fast"
.endc
.end
