* Behavioural op-amp with an input offset, offset of +6.0 mV

.subckt opamp INP INN OUTP OUTN VOCM IREF VDD VSS
.param a0=3000 vos=6e-3 ro=1e-3

* Offset in series with INP
VOS NINP INP {vos}

* Differential gain a0
GFIRST VSS NFIRST NINP INN 1e-3
RFIRST NFIRST VSS {a0 / 1e-3}

* Outputs about VOCM, each behind ro
ECM NCM VSS VOCM VSS 1
EOUTP NOUTP NCM NFIRST VSS 0.5
EOUTN NOUTN NCM NFIRST VSS -0.5
ROUTP NOUTP OUTP {ro}
ROUTN NOUTN OUTN {ro}

* Supply current and reference input
IDD VDD VSS 1e-3
RREF IREF VSS 1e5
.ends opamp
