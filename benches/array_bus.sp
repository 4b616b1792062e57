tyresamplebank array_bus: OUT and SUM bus capacitance of the array
*=====================================================================
* array_bus.sp   bus loads with every switch open
*=====================================================================
* Each bus is driven at 1 MHz with every other port held, and its
* capacitance is the quadrature current over omega. The same run with
* RT15 driven gives that line's coupling into SUM, the longest RT line.
* With every switch open T and B of each cell float, so a 1e12 Ohm shunt
* on every node gives the operating point without the transient fallback.
.options rshunt=1e12
.include cells/tsb_cell.spice
.include cells/tsb_array.spice

* supplies, lines and buses
VDD       vdd   0     {vdd}
VCM       vcm   0     {vcm}
VLINE     lin   0     1.5
VSUM      sum   0     dc {vcm} ac 0
VOUT      out   0     dc {vcm} ac 1
VRT15     rt15  0     dc 0 ac 0

* switches open: nMOS gates low, pMOS gates high
Xarray    vcm sum out lin lin lin lin
+ 0 0 0 0 0 0 0 0 vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rt15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 tsb_array

.control
set noaskquit
let omega = 2*pi*1e6

* OUT bus
ac lin 1 1meg 1meg
let out_ff = -imag(i(vout))/omega*1e15
echo "out_ff = $&out_ff"

* SUM bus
alter @vout[acmag] = 0
alter @vsum[acmag] = 1
ac lin 1 1meg 1meg
let sum_ff = -imag(i(vsum))/omega*1e15
echo "sum_ff = $&sum_ff"

* RT15 into SUM, SUM held
alter @vsum[acmag] = 0
alter @vrt15[acmag] = 1
ac lin 1 1meg 1meg
let rt_sum_ff = imag(i(vsum))/omega*1e15
echo "rt_sum_ff = $&rt_sum_ff"
.endc
.end
