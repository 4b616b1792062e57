tyresamplebank gain: large-signal gain of the read amplifier
*=====================================================================
* gain.sp   read amplifier gain from OUT = 0.5 to 2.5 V
*=====================================================================
.include cells/tsb_bias.spice
.include cells/tsb_readamp.spice

VDD    vdd   0     {vdd}
XBIAS  vbp   vbn   0     vdd   vdd   0     tsb_bias
VCM    vcm   0     {vcm}

* The amplifier drives OUT to VCM + shift through a 1 GOhm servo, so
* SUM - VCM is the input that holds OUT there.
XAMP   vcm   sum   out   0     vbp   ta    tb    0     vdd   vdd   0     tsb_readamp
COUT   out   0     4.5p
VSHIFT out   shift dc 0
RDC    shift sum   1e9
CSUM   sum   0     1n

.control
set noaskquit
dc vshift -0.8 1.4 0.05
let vin = v(sum) - v(vcm)
let vout = v(out)
meas dc in_mid find vin when vout=1.2
meas dc in_lo  find vin when vout=0.5
meas dc in_hi  find vin when vout=2.5
let gain_lo = (1.2 - 0.5)/(in_mid - in_lo)
let gain_hi = (2.5 - 1.2)/(in_hi - in_mid)
let gain_lo_db = db(abs(gain_lo))
let gain_hi_db = db(abs(gain_hi))
let gain_db = gain_lo_db
if gain_hi_db < gain_db
  let gain_db = gain_hi_db
end
echo "gain_lo_db = $&gain_lo_db"
echo "gain_hi_db = $&gain_hi_db"
echo "gain_db = $&gain_db"
.endc
.end
