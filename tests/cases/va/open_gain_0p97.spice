* Behavioural op-amp, open-loop gain of 0.97 at 10 Hz

.subckt opamp INP INN OUTP OUTN VOCM IREF VDD VSS
.param a0=1.0832 f1=1e4 f2=8e7 ro=500 cin=3e-13 cmerr=0 idd=1e-3 kn=1 gcm=1e4

* Input capacitance
CINP INP VSS {cin}
CINN INN VSS {cin}

* Differential gain a0 with poles at f1 and f2
GFIRST VSS NFIRST INP INN 1e-3
RFIRST NFIRST VSS {a0 / 1e-3}
CFIRST NFIRST VSS {1e-3 / (2 * 3.141592653589793 * f1 * a0)}
ESECOND NDRIVE VSS NFIRST VSS 1
RSECOND NDRIVE NSECOND 1e3
CSECOND NSECOND VSS {1 / (2 * 3.141592653589793 * f2 * 1e3)}

* Outputs about VOCM plus cmerr, each behind ro, the N side scaled by kn
ECM NCMA VSS VOCM VSS 1
VCMERR NCM NCMA {cmerr}
EOUTP NOUTP NCM NSECOND VSS 0.5
EOUTN NOUTN NCM NSECOND VSS {-0.5 * kn}
ROUTP NOUTP OUTP {ro}
ROUTN NOUTN OUTN {ro}

* Common-mode feedback that holds the pins at the target
EMIDA NMID NMIDA OUTP VSS 0.5
EMIDB NMIDA VSS OUTN VSS 0.5
GCMP VSS OUTP NCM NMID {gcm}
GCMN VSS OUTN NCM NMID {gcm}

* Supply current and reference input
IDD VDD VSS {idd}
RREF IREF VSS 1e5
.ends opamp
