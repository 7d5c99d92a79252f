// invamp, written by tools/veriloga.tcl at tt_27 from build/sg13g2/invamp.spice

`include "disciplines.vams"

// Each code is measured at its trip point, with IN tied to OUT. vtrip and idd
// come from the operating point. gm is the real part of the transfer
// admittance and 1/rout that of the output admittance at 1 kHz, with the
// other port held at vtrip. cio is the capacitance from IN to OUT, and cin
// and cout the rest of the input and output capacitance, from the imaginary
// parts of the admittances at 10 MHz.
module invamp(IN, OUT, TRIM0, TRIM1, TRIM2, VDD, VSS);
    inout IN, OUT, TRIM0, TRIM1, TRIM2, VDD, VSS;
    electrical IN, OUT, TRIM0, TRIM1, TRIM2, VDD, VSS;

    integer code;
    real vtrip, idd, gm, rout, cin, cout, cio;

    analog begin
        code = 0;
        if (V(TRIM0, VSS) > V(VDD, VSS) / 2)
            code = code + 1;
        if (V(TRIM1, VSS) > V(VDD, VSS) / 2)
            code = code + 2;
        if (V(TRIM2, VSS) > V(VDD, VSS) / 2)
            code = code + 4;

        case (code)
            0: begin vtrip = 6.160946e-01; idd = 3.508112e-05; gm = 4.500391e-04; rout = 1.136908e+05; cin = 1.395500e-13; cout = 1.483330e-14; cio = 2.502113e-14; end
            1: begin vtrip = 6.160944e-01; idd = 4.677443e-05; gm = 6.000521e-04; rout = 8.526831e+04; cin = 1.604235e-13; cout = 1.480936e-14; cio = 2.513456e-14; end
            2: begin vtrip = 6.160942e-01; idd = 5.846782e-05; gm = 7.500652e-04; rout = 6.821475e+04; cin = 1.812971e-13; cout = 1.478542e-14; cio = 2.524798e-14; end
            3: begin vtrip = 6.160941e-01; idd = 7.016118e-05; gm = 9.000782e-04; rout = 5.684568e+04; cin = 2.021707e-13; cout = 1.476149e-14; cio = 2.536141e-14; end
            4: begin vtrip = 6.160941e-01; idd = 8.185463e-05; gm = 1.050091e-03; rout = 4.872490e+04; cin = 2.230443e-13; cout = 1.473755e-14; cio = 2.547484e-14; end
            5: begin vtrip = 6.160940e-01; idd = 9.354799e-05; gm = 1.200104e-03; rout = 4.263431e+04; cin = 2.439178e-13; cout = 1.471362e-14; cio = 2.558826e-14; end
            6: begin vtrip = 6.160939e-01; idd = 1.169348e-04; gm = 1.500130e-03; rout = 3.410747e+04; cin = 2.856650e-13; cout = 1.466577e-14; cio = 2.581512e-14; end
            7: begin vtrip = 6.160939e-01; idd = 1.403216e-04; gm = 1.800156e-03; rout = 2.842291e+04; cin = 3.274121e-13; cout = 1.461794e-14; cio = 2.604197e-14; end
        endcase

        I(OUT, VSS) <+ gm * (V(IN, VSS) - vtrip) + (V(OUT, VSS) - vtrip) / rout;
        I(IN, VSS) <+ ddt(cin * V(IN, VSS));
        I(OUT, VSS) <+ ddt(cout * V(OUT, VSS));
        I(IN, OUT) <+ ddt(cio * V(IN, OUT));
        I(VDD, VSS) <+ idd;
    end
endmodule
