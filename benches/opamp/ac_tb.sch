v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Op-amp ac testbench: gain-of-2 inverting amplifier} 0 -420 0 0 0.5 0.5 {}
T {The op-amp comes from blocks/opamp/opamp.spice, at tt, 27 C and 3.3 V. VSP and VSN drive 0.5 V each in antiphase about 1.2 V.} 0 -370 0 0 0.25 0.25 {}
N 100 30 100 -40 {lab=sp}
N 100 -40 210 -40 {lab=sp}
N 270 -40 500 -40 {lab=inp}
N 380 -40 380 -160 {lab=inp}
N 380 -160 410 -160 {lab=inp}
N 470 -160 500 -160 {lab=outn}
N 160 100 160 40 {lab=sn}
N 160 40 210 40 {lab=sn}
N 270 40 500 40 {lab=inn}
N 380 40 380 160 {lab=inn}
N 380 160 410 160 {lab=inn}
N 470 160 500 160 {lab=outp}
N 720 -20 960 -20 {lab=outp}
N 880 -20 880 -10 {lab=outp}
N 960 -20 960 -10 {lab=outp}
N 720 20 800 20 {lab=outn}
N 800 20 800 260 {lab=outn}
N 800 260 960 260 {lab=outn}
N 880 260 880 270 {lab=outn}
N 960 260 960 270 {lab=outn}
N 600 -120 600 -260 {lab=vdd}
N 600 -260 760 -260 {lab=vdd}
N 760 -260 760 -230 {lab=vdd}
N 560 120 560 220 {lab=iref}
N 560 280 560 300 {lab=vdd}
N 640 120 640 140 {lab=vocm}
N 640 140 700 140 {lab=vocm}
N 700 140 700 170 {lab=vocm}
N 600 120 600 150 {lab=GND}
C {blocks/opamp/opamp.sym} 600 0 0 0 {name=XDUT}
C {vsource.sym} 100 60 0 0 {name=VSP value="dc 1.2 ac 0.5" savecurrent=false}
C {vsource.sym} 160 130 0 0 {name=VSN value="dc 1.2 ac 0.5 180" savecurrent=false}
C {res.sym} 240 -40 3 0 {name=R1P value=10k m=1}
C {res.sym} 240 40 3 0 {name=R1N value=10k m=1}
C {res.sym} 440 -160 3 0 {name=R2P value=20k m=1}
C {res.sym} 440 160 3 0 {name=R2N value=20k m=1}
C {res.sym} 880 20 0 0 {name=RLP value=5k m=1}
C {capa.sym} 960 20 0 0 {name=CLP value=8p m=1}
C {res.sym} 880 300 0 0 {name=RLN value=5k m=1}
C {capa.sym} 960 300 0 0 {name=CLN value=8p m=1}
C {vsource.sym} 760 -200 0 0 {name=VDD value=3.3 savecurrent=false}
C {isource.sym} 560 250 2 0 {name=IREF value=8u}
C {vsource.sym} 700 200 0 0 {name=VOCM value=1.2 savecurrent=false}
C {gnd.sym} 100 90 0 0 {name=l1 lab=GND}
C {gnd.sym} 160 160 0 0 {name=l2 lab=GND}
C {gnd.sym} 880 50 0 0 {name=l3 lab=GND}
C {gnd.sym} 960 50 0 0 {name=l4 lab=GND}
C {gnd.sym} 880 330 0 0 {name=l5 lab=GND}
C {gnd.sym} 960 330 0 0 {name=l6 lab=GND}
C {gnd.sym} 760 -170 0 0 {name=l7 lab=GND}
C {gnd.sym} 700 230 0 0 {name=l8 lab=GND}
C {gnd.sym} 600 150 0 0 {name=l9 lab=GND}
C {lab_pin.sym} 500 -160 0 1 {name=l10 lab=outn}
C {lab_pin.sym} 500 160 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 560 300 3 0 {name=l12 lab=vdd}
C {lab_pin.sym} 840 -20 1 0 {name=l13 lab=outp}
C {lab_pin.sym} 840 260 1 0 {name=l14 lab=outn}
C {lab_pin.sym} 600 -260 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 680 140 1 0 {name=l16 lab=vocm}
C {lab_pin.sym} 560 170 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 100 -40 0 0 {name=l18 lab=sp}
C {lab_pin.sym} 160 40 0 0 {name=l19 lab=sn}
C {lab_pin.sym} 300 -40 1 0 {name=l20 lab=inp}
C {lab_pin.sym} 300 40 3 0 {name=l21 lab=inn}
C {code_shown.sym} 0 420 0 0 {name=MODELS only_toplevel=false
format="tcleval(@value )"
value=".lib $::SKYWATER_MODELS/sky130.lib.spice tt
.include [file normalize [xschem get current_dirname]/../../blocks/opamp/opamp.spice]
.temp 27"}
C {code_shown.sym} 0 540 0 0 {name=ANALYSES only_toplevel=false
value=".control
op
let vocm_out = (v(outp) + v(outn)) / 2
let vocm_err_mv = (vocm_out - v(vocm)) * 1000
let isupply_ma = -i(vdd) * 1000
print vocm_out vocm_err_mv isupply_ma
ac dec 20 10 1g
let gain_db = db((v(outp) - v(outn)) / (v(sp) - v(sn)))
let gain_10hz_db = gain_db[0]
let target_db = gain_db[0] - 3
meas ac bw_hz when gain_db=$&target_db fall=1
print gain_10hz_db bw_hz
.endc"}
