* cout
.subckt cout vout vss
XC1 vout vss cap_cmim w=50u l=50u
XC2 vout vss cap_cmim w=50u l=50u
XC3 vout vss cap_cmim w=50u l=50u
XC4 vout vss cap_cmim w=50u l=50u
XC5 vout vss cap_cmim w=50u l=50u
XC6 vout vss cap_cmim w=50u l=50u
XC7 vout vss cap_cmim w=50u l=50u
XC8 vout vss cap_cmim w=50u l=50u
XC9 vout vss cap_cmim w=50u l=50u
XC10 vout vss cap_cmim w=50u l=50u
XC11 vout vss cap_cmim w=50u l=50u
XC12 vout vss cap_cmim w=50u l=50u
XC13 vout vss cap_cmim w=50u l=50u
XC14 vout vss cap_cmim w=50u l=50u
XC15 vout vss cap_cmim w=50u l=50u
XC16 vout vss cap_cmim w=50u l=50u
.ends cout
