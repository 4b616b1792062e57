tyresamplebank loop: phase margin of every amplifier loop
*=====================================================================
* loop.sp   phase margin of every amplifier loop
*=====================================================================
.include cells/tsb_bias.spice
.include cells/tsb_readamp.spice
.include cells/tsb_trimdac.spice
.include cells/tsb_cell.spice

*---------------------------------------------------------------------
* read loop, broken between amplifier and cell
*---------------------------------------------------------------------
* The 1 GOhm path holds SUM at VCM and B at the output level for the
* operating point. It returns through the injection, so the measured
* return ratio is the whole loop.
.subckt loop_read OA OC SUM VDD VSS level=1.5
XBIAS  VBP   VBN   VSS   VDD   VDD   VSS   tsb_bias
VCM    VCM   VSS   {vcm}
XAMP   VCM   SUM   OA    VSS   VBP   TA    TB    VSS   VDD   VDD   VSS   tsb_readamp
CADC   OA    VSS   4p                                        ; ADC hold
CBUS   OA    VSS   0.5p                                      ; OUT bus
VINJ   OC    OA    dc 0 ac 1
XCELL  VCM   SUM   VCM   OC    VSS   VSS   VDD   VDD   VDD   VSS   VDD   VSS   tsb_cell
CSUM   SUM   VSS   0.3p                                      ; SUM wire and idle RT junctions
VSHIFT OC    SHIFT dc {level-vcm}
RDC    SHIFT SUM   1e9
.ends loop_read

*---------------------------------------------------------------------
* circuits, each with its own bias
*---------------------------------------------------------------------
VDD    vdd   0     {vdd}

* reset, stimulus on VCM
XBR    vbpr  vbnr  0     vdd   vdd   0     tsb_bias
VCMR   vcmr  0     dc {vcm} ac 1
XAR    vcmr  sumr  outr  vdd   vbpr  tar   tbr   0     vdd   vdd   0     tsb_readamp
CSUMR  sumr  0     0.3p
COUTR  outr  0     4.5p

* read at 0.5, 1.5 and 2.5 V
XRLO   oalo  oclo  sumlo vdd   0     loop_read level=0.5
XRMID  oamid ocmid summid vdd  0     loop_read level=1.5
XRHI   oahi  ochi  sumhi vdd   0     loop_read level=2.5

* trim reference loop, stimulus on the DAC's VCM, code +15
XBD    vbpd  vbnd  0     vdd   vdd   0     tsb_bias
VCMA   vcma  0     {vcm}
VCMD   vcmd  0     dc {vcm} ac 1
XAD    vcma  sumd  sumd  vdd   vbpd  tad   tbd   0     vdd   vdd   0     tsb_readamp
XDAC   vcmd  0     vdd   vdd   vdd   vdd   vbpd  vbnd  tad   tbd   0     vdd   vdd   0  tsb_trimdac

*---------------------------------------------------------------------
* return ratios and margins
*---------------------------------------------------------------------
* Reset and trim loops close inside their blocks. With the stimulus on the
* non-inverting input, v(-)/(v(+) - v(-)) is the loop gain as long as both
* inputs see the same gain, which holds to about 1 degree at crossover.
.control
set noaskquit
ac dec 50 100 1g
let lg_reset    = v(sumr)/(v(vcmr)-v(sumr))
let lg_read_lo  = -v(oalo)/v(oclo)
let lg_read_mid = -v(oamid)/v(ocmid)
let lg_read_hi  = -v(oahi)/v(ochi)
let lg_trim     = v(xdac.fb)/(v(vcmd)-v(xdac.fb))

let pm_deg = 1000
foreach loop reset read_lo read_mid read_hi trim
  let mag = db(lg_$loop)
  let phase = 180/pi*cph(lg_$loop)
  let ugf_$loop = -1
  let ph_$loop = -1e6
  meas ac ugf_$loop when mag=0 fall=1
  meas ac ph_$loop find phase at=ugf_$loop
  let pm_$loop = 180 + ph_$loop
  if ugf_$loop < 0
    let pm_$loop = -999
  end
  if pm_$loop < pm_deg
    let pm_deg = pm_$loop
  end
end

* worst read level
let pm_read = pm_read_lo
let ugf_read = ugf_read_lo
if pm_read_mid < pm_read
  let pm_read = pm_read_mid
  let ugf_read = ugf_read_mid
end
if pm_read_hi < pm_read
  let pm_read = pm_read_hi
  let ugf_read = ugf_read_hi
end

let ugf_reset = ugf_reset/1e6
let ugf_read = ugf_read/1e6
let ugf_trim = ugf_trim/1e6
echo "pm_reset_deg = $&pm_reset"
echo "ugf_reset_mhz = $&ugf_reset"
echo "pm_read_lo_deg = $&pm_read_lo"
echo "pm_read_mid_deg = $&pm_read_mid"
echo "pm_read_hi_deg = $&pm_read_hi"
echo "pm_read_deg = $&pm_read"
echo "ugf_read_mhz = $&ugf_read"
echo "pm_trim_deg = $&pm_trim"
echo "ugf_trim_mhz = $&ugf_trim"
echo "pm_deg = $&pm_deg"
.endc
.end
