* stand-in kit for the C_FB bench: an ideal 2 pF MIM
.subckt cap_cmim PLUS MINUS w=1u l=1u
C1 PLUS MINUS 2p
.ends cap_cmim
