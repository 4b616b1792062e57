tyresamplebank noise: sampling, reset and read terms from .noise
*=====================================================================
* noise.sp   input-referred noise of one write and read
*=====================================================================
* ngspice has no periodic noise analysis, so each term is the noise
* frozen or passed in one phase, from .noise, and the total is an
* estimate. Spectra start at 1 kHz because slower noise stays put over a
* write and read and is part of the offset. A noiseless resistor gives
* the read loop and the open SUM their DC point.
.include cells/tsb_array.spice

* The open cells' plates have no DC path, and at -40 C not even leakage, so the
* operating point is NaN without a shunt. 10 TOhm adds 40 aA/rtHz to SUM.
.options rshunt=1e13

* supplies and common mode
VDD       vdd   0     {vdd}
VCMSRC    vcms  0     dc {vcm} ac 1
RVCM      vcms  vcm   200

* channel inputs through the sensor source resistance
VINSRC    vins  0     dc 1.5 ac 1
RVIN0     vins  l0    1k
VLINE     vline 0     dc 1.5
RVIN1     vline l1    1k
RVIN2     vline l2    1k
RVIN3     vline l3    1k

* bias and read amplifier, trim at code 0
Xbias     vbp vbn 0 vdd vdd 0 tsb_bias
Xtrim     vcm 0 0 0 0 0 vbp vbn ta tb 0 vdd vdd 0 tsb_trimdac
Xamp      vcm sum out zr vbp ta tb 0 vdd vdd 0 tsb_readamp

* the array, cell 0 written and read, every other switch open
Xarray    vcm sum out l0 l1 l2 l3
+ wt 0 0 0 wb 0 0 0 wbn vdd vdd vdd
+ rt 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rbn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 tsb_array

* ADC, and the test current for the capacitances
Cadc      out   0     4p
Rdc       out   sum   1e9   noisy=0
ISUM      0     sum   dc 0 ac 0

* Rdc holds SUM at the point ZR leaves it, as in the product between ZR
* opening and the read. At 1 TOhm the hot leakage railed the amplifier and
* C_SUM followed the pair's steering. 1 GOhm is 0.4% of the SUM admittance
* at 100 kHz and puts the read loop's DC pole at 80 Hz, below the spectra.
* The nodeset starts the loop there, so that the operating point converges
* without ngspice's transient fallback.
.nodeset v(sum)={vcm} v(out)={vcm}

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
noise v(xarray.xcell0.t, xarray.xcell0.b) VINSRC dec 20 1e3 1e11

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

* C_SUM with every switch open, and C as the read loop's feedback, each
* from 1 A at 100 kHz into SUM. OUT is held for C_SUM, because the open
* loop's gain would multiply the ZR and RT overlaps. A reset restores the
* sources, so they are altered after it.
alterparam read=0
reset
alter @vcmsrc[acmag] = 0
alter @vinsrc[acmag] = 0
alter @isum[acmag] = 1
alter cadc = 1
ac lin 1 100k 100k
let c_sum = 1/(2*pi*100e3*mag(v(sum)))
echo "c_sum_f $&c_sum" > noise_caps.txt
alterparam read=1
reset
alter @vcmsrc[acmag] = 0
alter @vinsrc[acmag] = 0
alter @isum[acmag] = 1
ac lin 1 100k 100k
let c_cell = 1/(2*pi*100e3*mag(v(out)))
echo "c_cell_f $&c_cell" >> noise_caps.txt
.endc
.end
