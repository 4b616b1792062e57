tyresamplebank noise: sampling, reset and read terms from .noise
*=====================================================================
* noise.sp   input-referred noise of one write and read
*=====================================================================
* ngspice has no periodic noise analysis, so each term is the noise
* frozen or passed in one phase, from .noise, and the total is an
* estimate. Spectra start at 1 kHz because slower noise stays put over a
* write and read and is part of the offset. A noiseless resistor gives
* the read loop its DC point.
.include cells/tsb_array.spice

* supplies and common mode
VDD       vdd   0     {vdd}
VCMSRC    vcms  0     dc {vcm} ac 1
RVCM      vcms  vcm   200

* channel input through the sensor source resistance
VINSRC    vins  0     dc 1.5 ac 1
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
noise v(xcell.t, xcell.b) VINSRC dec 20 1e3 1e11

* reset: amplifier in unity gain through ZR, noise frozen on SUM
alterparam write=0
alterparam reset=1
reset
noise v(sum) VCMSRC dec 20 1e3 1e11

* read: cell flipped around the amplifier, noise at OUT
alterparam reset=0
alterparam read=1
reset
noise v(out) VCMSRC dec 20 1e3 1e11

* spectra for the post script, which integrates them
setplot noise1
wrdata noise_sampling.txt onoise_spectrum
setplot noise3
wrdata noise_reset.txt onoise_spectrum
setplot noise5
wrdata noise_read.txt onoise_spectrum
.endc
.end
