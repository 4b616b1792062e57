*=====================================================================
* standin_top.spice   behavioural stand-in for tsb_top in bench tests
*=====================================================================
* Not a design. Ideal switches and sources with the ports of tsb_top:
* a write samples VIN0, a read drives VOUT to the stored value plus an
* offset. The offset is standin_offset_mv, a temperature and supply
* slope, one tenth of a kit nMOS pair's mismatch (so a seed moves it),
* and the trim code at 0.45 mV per LSB, positive codes raising VOUT.
.param standin_offset_mv = 2.0
.param standin_tc_uv     = 4.0
.param standin_vdd_mv    = 0.3
.param standin_lsb_mv    = 0.45

.subckt tsb_top VDD VSS VCM VIN0 VIN1 VIN2 VIN3 VOUT CLK WR RD D1 D0 C1 C0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PD

* access decode, 0 to 1
Bwrite  WE  VSS V = v(WR,VSS)*v(CLK,VSS)*(v(VDD,VSS)-v(RD,VSS))/pwr(v(VDD,VSS),3)
Bread   RE  VSS V = v(RD,VSS)*v(CLK,VSS)*(v(VDD,VSS)-v(WR,VSS))/pwr(v(VDD,VSS),3)
Brest   IE  VSS V = 1 - v(RE,VSS)

* cell 0's switch lines, row 0 and channel 0 decoded from D and C
Brow0   R0  VSS V = (1 - v(D1,VSS)/v(VDD,VSS))*(1 - v(D0,VSS)/v(VDD,VSS))
BWT0    WT0 VSS V = v(WE,VSS)*v(R0,VSS)*v(VDD,VSS)
BRT0    RT0 VSS V = v(RE,VSS)*v(R0,VSS)*(1 - v(C1,VSS)/v(VDD,VSS))*(1 - v(C0,VSS)/v(VDD,VSS))*v(VDD,VSS)

* storage
Swrite  VIN0 HOLD WE VSS standin_switch
Chold   HOLD VSS 1p

* mismatch pair, 5 uA each
Ipair1  VDD PA 5u
Ipair2  VDD PB 5u
XMA     PA PA VSS VSS sg13_hv_nmos w=1u l=1u                   ; 7 mV sigma
XMB     PB PB VSS VSS sg13_hv_nmos w=1u l=1u

* trim code, sign and magnitude
Bcode   CODE VSS V = (1 - 2*u(v(TRIM4,VSS) - v(VDD,VSS)/2))
+ * (8*u(v(TRIM3,VSS) - v(VDD,VSS)/2) + 4*u(v(TRIM2,VSS) - v(VDD,VSS)/2)
+ + 2*u(v(TRIM1,VSS) - v(VDD,VSS)/2) + u(v(TRIM0,VSS) - v(VDD,VSS)/2))

* output
Bdrive  DRIVE VSS V = v(HOLD,VSS) + 1e-3*({standin_offset_mv} + {standin_lsb_mv}*v(CODE,VSS)
+ + 1e-3*{standin_tc_uv}*(temper - 27) + {standin_vdd_mv}*(v(VDD,VSS) - 3.3))
+ + 0.1*v(PA,PB)
Sread   DRIVE VOUT RE VSS standin_switch
Srest   VCM   VOUT IE VSS standin_switch
.model standin_switch sw vt=0.5 vh=0.1 ron=300 roff=1e12
.ends tsb_top
