tyresamplebank noise: sampling, reset and read terms from .noise
*=====================================================================
* noise.sp   input-referred noise of one write and read
*=====================================================================
* ngspice has no periodic noise analysis, so each term is the noise
* frozen or passed in one phase, integrated from .noise, and the total
* is an estimate. A noiseless resistor gives the read loop its DC point.
.include cells/tsb_array.spice

* supplies and common mode
VDD       vdd   0     {vdd}
VCMSRC    vcms  0     {vcm}
RVCM      vcms  vcm   200

* channel input through the sensor source resistance
VINSRC    vins  0     1.5
RVIN      vins  l     1k

* bias and read amplifier, trim at code 0
Xbias     vbp vbn vdd 0 tsb_bias
Xtrim     vcm 0 0 0 0 0 vbp vbn ta tb vdd 0 tsb_trimdac
Xamp      vcm sum out zr vbp ta tb vdd 0 tsb_readamp

* one cell between the line, SUM and OUT
Xcell     vcm sum l out wt wb wbn rt rb rbn vdd 0 tsb_cell

* SUM and OUT loads, as in the array, and the ADC
Csum      sum   0     250f
Cout      out   0     500f
Cadc      out   0     4p
Rdc       out   sum   1e12 noisy=0

* switch gates, set per phase
.param write=0 reset=0 read=0
VWT       wt    0     {write*vdd}
VWB       wb    0     {write*vdd}
VWBN      wbn   0     {(1-write)*vdd}
VRT       rt    0     {read*vdd}
VRB       rb    0     {read*vdd}
VRBN      rbn   0     {(1-read)*vdd}
VZR       zr    0     {reset*vdd}

.control
* sampling: WT and WB on, noise across the cell frozen when WT opens
alterparam write=1
reset
noise v(xcell.t, xcell.b) VINSRC dec 20 1 1e11
let ktc_uv = sqrt(noise2.onoise_total) * 1e6

* reset: amplifier in unity gain through ZR, noise frozen on SUM
alterparam write=0
alterparam reset=1
reset
noise v(sum) VCMSRC dec 20 1 1e11
let reset_sum_uv = sqrt(noise4.onoise_total) * 1e6

* read: cell flipped around the amplifier, noise at OUT
alterparam reset=0
alterparam read=1
reset
noise v(out) VCMSRC dec 20 1 1e11
let read_uv = sqrt(noise6.onoise_total) * 1e6

* terms, input-referred in uV; SUM passes C_SUM / C = 0.6 pF / 2 pF of its reset noise
let reset_uv = reset_sum_uv * 0.3
let total_uv = sqrt(ktc_uv^2 + reset_uv^2 + read_uv^2)
echo "reset_sum_uv = $&reset_sum_uv"
echo "ktc_uv = $&ktc_uv"
echo "reset_uv = $&reset_uv"
echo "read_uv = $&read_uv"
echo "total_uv = $&total_uv"
echo "note: total_uv is an estimate from .noise"
.endc
.end
