* stand-in amplifier: OUT held near VCM by a resistor, 7 aF planted from OUT to SUM,
* 100 fF from OUT to TA and from TA to SUM, a path that holding TA removes
.subckt tsb_readamp VCM SUM OUT ZR VBP TA TB PD PDN VDD VSS
ROUT OUT VCM 1k
RZR OUT SUM 1e12
RTA1 TA VDD 2.4k
RTA2 TA VSS 1k
RTB1 TB VDD 2.5k
RTB2 TB VSS 1k
C1 SUM OUT 7a
C2 OUT TA 100f
C3 TA SUM 100f
.ends tsb_readamp
.subckt tsb_bias VBP VBN PD PDN VDD VSS
R1 VBP VDD 1k
R2 VBN VSS 1k
.ends tsb_bias
