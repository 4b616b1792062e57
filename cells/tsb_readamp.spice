*=====================================================================
* tsb_readamp.spice   two-stage Miller read amplifier
*=====================================================================
.subckt tsb_readamp VCM SUM OUT ZR VBP TA TB PD PDN VDD VSS

* local bias for the second-stage source
* OUT swings couple into the source's gate. Fed from VBP, that kick would
* upset the beta multiplier, whose slow recovery adds a 200 ns tail to a
* read, so the source hangs on its own diode. The copy of VBP is filtered
* first, and the diode node is bypassed, to keep bias noise off OUT.
XLP    LN    VBP  VDD   VDD  sg13_hv_pmos w=10u  l=2u         ; 6.8 uA, half the bias reference
XLN    LN    LN   VSS   VSS  sg13_hv_nmos w=2.6u l=4u
XLR    LN    LNF  VSS   rppd w=0.5u l=300u                    ; 156 kOhm
XLC    LNF   VSS  cap_cmim w=36u l=36u                        ; 1.9 pF, 500 kHz
XLM    VBPL  LNF  VSS   VSS  sg13_hv_nmos w=10.4u l=4u        ; 29 uA, 4 x XLN
XLD    VBPL  VBPL VDD   VDD  sg13_hv_pmos w=20u  l=2u ng=2
XLB    VDD   VBPL VDD   VDD  sg13_hv_pmos w=200u l=20u ng=10  ; 18 pF bypass

* tail, 8 x the bias reference
XTAIL  TAIL  VBP  VDD   VDD  sg13_hv_pmos w=160u l=2u ng=16   ; 108 uA
XTB    VDD   VBP  VDD   VDD  sg13_hv_pmos w=200u l=20u ng=10  ; 18 pF, holds VBP against TAIL swings

* input pair, 4 x the bias reference each, wells on the tail
XINM   TA    SUM  TAIL  TAIL sg13_hv_pmos w=80u  l=2u ng=8    ; gm 330 uS, 0.36 mV sigma, 0.5 pF gate
XINP   TB    VCM  TAIL  TAIL sg13_hv_pmos w=80u  l=2u ng=8

* mirror loads, trim current enters TA or TB
XLDA   TA    TA   VSS   VSS  sg13_hv_nmos w=48u  l=6u ng=2    ; 0.85 x the pair gm
XLDB   TB    TA   VSS   VSS  sg13_hv_nmos w=48u  l=6u ng=2

* second stage
* XDRV runs at the loads' gate voltage over temperature, so the first
* stage sees equal drain voltages and the offset hardly drifts.
XDRV   OUT   TB   VSS   VSS  sg13_hv_nmos w=128u l=2u ng=16   ; low overdrive, gain holds at OUT = 0.5 V, ff
XSRC   OUT   VBPL VDD   VDD  sg13_hv_pmos w=160u l=2u ng=16   ; 8 x XLD, 230 uA

* Miller compensation, bottom plate on OUT
XRZ    TB    CZ   VSS   rsil w=1u l=120u                      ; 0.85 kOhm, about 1.2/gm of XDRV
XCC    CZ    OUT  cap_cmim w=68u l=68u                        ; 6.9 pF, sets the read noise

* reset switch
* A T-switch, so that in a read only ZM, clamped to VCM, lies between OUT
* and SUM. Each half passes about half its channel charge to ZM, which
* shares it back through both, so SUM takes the charge of one whole XZRS
* whatever the size of XZRO. XZRS is sized for the charge that WT cancels.
XZRS   ZM    ZR   SUM   VSS  sg13_hv_nmos w=0.5u l=0.45u      ; charge on SUM and its supply slope
XZRO   OUT   ZR   ZM    VSS  sg13_hv_nmos w=2u   l=0.45u      ; series resistance of the reset loop
XZM    ZM    ZRN  VCM   VSS  sg13_hv_nmos w=1u   l=0.45u      ; holds ZM at VCM in a read
XZIN   ZRN   ZR   VSS   VSS  sg13_hv_nmos w=1u   l=0.45u      ; ZR complement
XZIP   ZRN   ZR   VDD   VDD  sg13_hv_pmos w=1u   l=0.45u      ; weak pMOS, trips low after the halves open

* power-down
* With the bias off, VBPL and LN would float to where XSRC and XLM still
* conduct below threshold, so both are pulled off. OUT and SUM are parked
* at VCM, where a held cell's RT and RB see the voltages of a hold.
XPDL   VBPL  PDN  VDD   VDD  sg13_hv_pmos w=2u   l=0.45u      ; 18 pF of bypass to VDD in 0.2 us
XPDN   LN    PD   VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u
XPDB   TB    PD   VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u      ; XDRV off, minimum load on TB
XPKO   OUT   PD   VCM   VSS  sg13_hv_nmos w=1u   l=0.45u      ; parks OUT, a few kOhm
XPKS   SUM   PD   VCM   VSS  sg13_hv_nmos w=0.5u l=0.45u      ; parks SUM, minimum for C_SUM
.ends tsb_readamp
