* Behavioural op-amp with input noise of known corner, with VDD shorted to VSS

.subckt opamp INP INN OUTP OUTN VOCM IREF VDD VSS
.param a0=1e5 rn=1e3 inoise=1e-3 fc=3e4 ro=1e-3
.model rflicker r (kf={4 * 1.380649e-23 * 300.15 * fc / (inoise * inoise * rn)} af=2 ef=1)

* Noise sources in series with each input
*
* A resistor rn carries inoise from an ideal source, and its voltage less
* the noiseless DC drop is added to the input, so that the input noise is
* 4 k T rn (1 + fc / f) a side.
INSP VSS NSP {inoise}
RNP NSP VSS rflicker r={rn}
VDROPP NDP VSS {inoise * rn}
ENP NINP INP NSP NDP 1
INSN VSS NSN {inoise}
RNN NSN VSS rflicker r={rn}
VDROPN NDN VSS {inoise * rn}
ENN NINN INN NSN NDN 1

* Differential gain a0
GFIRST VSS NFIRST NINP NINN 1e-3
RFIRST NFIRST VSS {a0 / 1e-3} noisy=0

* Outputs about VOCM, each behind ro
ECM NCM VSS VOCM VSS 1
EOUTP NOUTP NCM NFIRST VSS 0.5
EOUTN NOUTN NCM NFIRST VSS -0.5
ROUTP NOUTP OUTP {ro} noisy=0
ROUTN NOUTN OUTN {ro} noisy=0

* Supply current and reference input
IDD VDD VSS 1e-3
RREF IREF VSS 1e5 noisy=0
VSHORT VDD VSS 0
.ends opamp
