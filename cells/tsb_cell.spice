*=====================================================================
* tsb_cell.spice   2 pF bottom-plate sample cell
*=====================================================================
* T (top plate, PLUS) meets only VCM or SUM. B (MINUS) meets the
* channel line L on a write and the amplifier output on a read.
.subckt tsb_cell VCM SUM L OUT WT WB WBN RT RB RBN VDD VSS

* storage, 36.5 um square
XC     T    B     cap_cmim w=36.5u l=36.5u                   ; 2.0 pF

* top plate, both sides near VCM
XWT    T    WT  VCM  VSS sg13_hv_nmos w=1.7u l=0.45u         ; its VDD term offsets that of RT and ZR
XRT    T    RT  SUM  VSS sg13_hv_nmos w=1.2u l=0.45u         ; keeps the read-loop pole high

* bottom plate, full signal range
XWBN   B    WB  L    VSS sg13_hv_nmos w=2u   l=0.45u         ; TG, settles in 150 ns from 1 kOhm
XWBP   B    WBN L    VDD sg13_hv_pmos w=4u   l=0.4u
XRBN   B    RB  OUT  VSS sg13_hv_nmos w=2u   l=0.45u         ; TG, well under 1 kOhm in the loop
XRBP   B    RBN OUT  VDD sg13_hv_pmos w=4u   l=0.4u
.ends tsb_cell
