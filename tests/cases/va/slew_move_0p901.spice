* Behavioural op-amp, slew bench move of 0.901 V

.subckt opamp INP INN OUTP OUTN VOCM IREF VDD VSS
.param gm=1e-3 a0=18.2471 wt=2e8 kc=0.4 tauc=8e-9 x1=0.9 tauf=1e-12

* Differential gain a0 with its unity-gain frequency at wt rad/s
GFIRST VSS NFIRST INP INN {gm}
RFIRST NFIRST VSS {a0 / gm}
CFIRST NFIRST VSS {gm / wt}

* Output common mode off VOCM, kc times the input common mode off VOCM after a lag of tauc
BCM VSS NCM I = {kc / 1000} * ((v(INP) + v(INN)) / 2 - v(VOCM))
RCM NCM VSS 1k
CCM NCM VSS {tauc / 1000}

* Share of the final supply, and the same after a lag of tauf
BSUPPLY NSUPPLY VSS V = v(VDD, VSS) / {vdd}
RLAG NSUPPLY NLAG 1k
CLAG NLAG VSS {tauf / 1000}

* Outputs and first-stage outputs, each scaled by the supply
BOUTP OUTP VSS V = v(NSUPPLY) * (v(VOCM) + v(NCM) + v(NFIRST) / 2)
BOUTN OUTN VSS V = v(NSUPPLY) * (v(VOCM) + v(NCM) - v(NFIRST) / 2)
BX1 X1 VSS V = v(NLAG) * {x1}
BX2 X2 VSS V = v(NLAG) * {x1}

* Supply current and reference input
IDD VDD VSS 1m
RREF IREF VSS 1e5
.ends opamp
