// Op-amp behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Smooth max(x, 0) with a knee of width w
`define SOFTPLUS(x, w) ((x) > 0 ? (x) + (w) * ln(1 + exp(-(x) / (w))) : (w) * ln(1 + exp((x) / (w))))

// Smooth step from 0 to 1 as x rises through 0
`define STEP(x, w) (0.5 * (1 + tanh((x) / (w))))

module opamp_va(INP, INN, OUTP, OUTN, VOCM, IREF, VDD, VSS);
    inout INP, INN, OUTP, OUTN, VOCM, IREF, VDD, VSS;
    electrical INP, INN, OUTP, OUTN, VOCM, IREF, VDD, VSS;
    electrical X1, X2, Z1, Z2, SENSE, CMI;

    // Values from the schematic at tt, 3.3 V and 27 C, in the ac bench's
    // operating point unless the comment says fitted. A fitted value was
    // set by matching the model's run to the schematic's in the bench named.

    // Input offset, a source in series with INP, and the input capacitance
    parameter real vos = 0;
    parameter real cin = 0.48e-12 from [0:inf);         // fitted, openloop pin admittance at 1 to 10 MHz

    // First stage: input pair M1, M2 with loads M3, M4
    parameter real gm1 = 543.9e-6 from (0:inf);         // 16 fingers of M1 at 34.0 uS
    parameter real islew = 34.0e-6 from (0:inf);        // fitted, slew bench
    parameter real g1 = 3.627e-6 from (0:inf);          // gds of 16 fingers of M1 and 8 of M3
    parameter real c1 = 0.587e-12 from [0:inf);         // fitted, openloop gain and phase to 500 MHz
    parameter real cff1 = 123e-15 from [0:inf);         // cdg of 16 fingers of M1
    parameter real cgd1 = 42e-15 from [0:inf);          // overlap of 16 fingers of M1 (39 fF), fitted to the pin at 1 kHz
    parameter real gcm1 = 2.04e-3 from (0:inf);         // g1 times the first-stage loop gain, gain1_db of 55.0 dB

    // Miller capacitors Cc and zero resistors Rz
    parameter real cc = 1.594e-12 from (0:inf);         // 12 units of cap_mim_m3_1, 8 x 8 um
    parameter real rz = 1505 from (0:inf);              // 2 units of res_high_po_5p73, l = 12 um

    // Second stage: drivers M5, M6 and sources M7, M8
    parameter real gm2 = 3.714e-3 from (0:inf);         // 64 fingers of M5 at 58.0 uS
    parameter real idrive = 336.3e-6 from (0:inf);      // drain current of M5
    parameter real isource = 578.6e-6 from (0:inf);     // drain current of M7
    parameter real go = 44.67e-6 from [0:inf);          // gds of 64 fingers of M5 and 32 of M7
    parameter real co = 0.109e-12 from [0:inf);         // fitted, openloop gain and phase to 500 MHz
    parameter real cff2 = 143e-15 from [0:inf);         // cdg of 64 fingers of M5
    parameter real cgd2 = 68e-15 from [0:inf);          // overlap of 64 fingers of M5

    // Output common mode: sense resistors Rs and the loop
    //
    // gcm and fcm were fitted while the schematic still held sense
    // capacitors across Rs, and were not fitted again after they were removed.
    parameter real rs = 93.5e3 from (0:inf);            // 2 units of res_high_po_0p35, l = 46 um
    parameter real vcmerr = 9.94e-3;                    // ac bench vocm_err_mv, outputs above VOCM
    parameter real gcm = 3.9e-3 from (0:inf);           // 238 Ohm common-mode output impedance, gain2_db of 23.1 dB
    parameter real fcm = 60e6 from (0:inf);             // fitted, that impedance to 100 MHz

    // Output swing, each output within vknee of VSS + vlow and VDD - vhigh
    parameter real vlow = 0.2 from [0:inf);
    parameter real vhigh = 0.3 from [0:inf);
    parameter real vknee = 0.05 from (0:inf);

    // Supply current besides the sources M7, M8, and the IREF diode
    parameter real irest = 0.3178e-3 from [0:inf);      // ac bench idd_ma less the drain currents of M7, M8
    parameter real iref0 = 8e-6 from (0:inf);
    parameter real viref = 0.9232 from (0:inf);         // IREF pin at 8 uA
    parameter real vovref = 0.2 from (0:inf);

    real vid, ipair, error, icm, supply;
    real sinkp, sinkn, sourcep, sourcen, overdrive;

    analog begin
        // Input pair, limited to the slewing current of each side
        vid = V(INP, INN) + vos;
        ipair = islew * tanh(0.5 * gm1 * vid / islew);
        I(INP, INN) <+ 0.5 * cin * ddt(V(INP, INN));

        // First-stage outputs, with their own common-mode feedback
        I(X1, VSS) <+ ipair - 0.5 * cff1 * ddt(vid) + g1 * V(X1, VSS) + c1 * ddt(V(X1, VSS))
            + 0.5 * gcm1 * (V(X1, VSS) + V(X2, VSS));
        I(X2, VSS) <+ -ipair + 0.5 * cff1 * ddt(vid) + g1 * V(X2, VSS) + c1 * ddt(V(X2, VSS))
            + 0.5 * gcm1 * (V(X1, VSS) + V(X2, VSS));

        // Gate-drain overlap of the input pair and the drivers
        I(INP, X1) <+ cgd1 * ddt(V(INP, X1));
        I(INN, X2) <+ cgd1 * ddt(V(INN, X2));
        I(X1, OUTP) <+ cgd2 * ddt(V(X1, OUTP));
        I(X2, OUTN) <+ cgd2 * ddt(V(X2, OUTN));

        // Miller compensation
        I(Z1, X1) <+ V(Z1, X1) / rz;
        I(Z2, X2) <+ V(Z2, X2) / rz;
        I(OUTP, Z1) <+ cc * ddt(V(OUTP, Z1));
        I(OUTN, Z2) <+ cc * ddt(V(OUTN, Z2));

        // Output common-mode sense
        I(OUTP, SENSE) <+ V(OUTP, SENSE) / rs;
        I(OUTN, SENSE) <+ V(OUTN, SENSE) / rs;

        // Common-mode loop, a transconductance behind one pole at fcm
        //
        // CMI holds the error after the pole, in volts.
        error = V(VOCM, VSS) + vcmerr - V(SENSE, VSS);
        I(CMI, VSS) <+ V(CMI, VSS) - error + ddt(V(CMI, VSS)) / (`M_TWO_PI * fcm);
        icm = gcm * V(CMI, VSS);

        // Drivers and sources, each fading out within vknee of its swing limit
        sinkp = `SOFTPLUS(idrive + gm2 * V(X1, VSS), 1e-6) * `STEP(V(OUTP, VSS) - vlow, vknee);
        sinkn = `SOFTPLUS(idrive + gm2 * V(X2, VSS), 1e-6) * `STEP(V(OUTN, VSS) - vlow, vknee);
        sourcep = `SOFTPLUS(isource + icm, 1e-6) * `STEP(V(VDD, OUTP) - vhigh, vknee);
        sourcen = `SOFTPLUS(isource + icm, 1e-6) * `STEP(V(VDD, OUTN) - vhigh, vknee);
        I(OUTP, VSS) <+ sinkp - cff2 * ddt(V(X1, VSS)) + go * V(OUTP, VOCM) + co * ddt(V(OUTP, VSS));
        I(OUTN, VSS) <+ sinkn - cff2 * ddt(V(X2, VSS)) + go * V(OUTN, VOCM) + co * ddt(V(OUTN, VSS));
        I(VDD, OUTP) <+ sourcep;
        I(VDD, OUTN) <+ sourcen;

        // Bias and first-stage current, switched on with the supply
        supply = `STEP(V(VDD, VSS) - 1.0, 0.2);
        I(VDD, VSS) <+ irest * supply;

        // IREF diode
        overdrive = `SOFTPLUS(V(IREF, VSS) - viref + vovref, 0.02);
        I(IREF, VSS) <+ iref0 * (overdrive / vovref) * (overdrive / vovref) + 1e-9 * V(IREF, VSS);
    end
endmodule
