// invamp, written by tools/veriloga.tcl at tt_27 from build/sky130/invamp.spice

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
            0: begin vtrip = 7.244611e-01; idd = 1.471149e-05; gm = 3.813401e-04; rout = 3.240313e+05; cin = 1.035295e-13; cout = 1.304015e-14; cio = 1.082298e-14; end
            1: begin vtrip = 7.244610e-01; idd = 1.961428e-05; gm = 5.084532e-04; rout = 2.430242e+05; cin = 1.136366e-13; cout = 1.305821e-14; cio = 1.079185e-14; end
            2: begin vtrip = 7.244610e-01; idd = 2.451734e-05; gm = 6.355663e-04; rout = 1.944197e+05; cin = 1.237437e-13; cout = 1.307627e-14; cio = 1.076072e-14; end
            3: begin vtrip = 7.244609e-01; idd = 2.942029e-05; gm = 7.626794e-04; rout = 1.620166e+05; cin = 1.338508e-13; cout = 1.309433e-14; cio = 1.072960e-14; end
            4: begin vtrip = 7.244609e-01; idd = 3.922663e-05; gm = 1.016906e-03; rout = 1.215127e+05; cin = 1.540650e-13; cout = 1.313046e-14; cio = 1.066734e-14; end
            5: begin vtrip = 7.244608e-01; idd = 4.412956e-05; gm = 1.144019e-03; rout = 1.080113e+05; cin = 1.641721e-13; cout = 1.314852e-14; cio = 1.063622e-14; end
            6: begin vtrip = 7.244608e-01; idd = 5.883886e-05; gm = 1.525358e-03; rout = 8.100856e+04; cin = 1.944934e-13; cout = 1.320270e-14; cio = 1.054284e-14; end
            7: begin vtrip = 7.244608e-01; idd = 7.354839e-05; gm = 1.906697e-03; rout = 6.480689e+04; cin = 2.248147e-13; cout = 1.325689e-14; cio = 1.044946e-14; end
        endcase

        I(OUT, VSS) <+ gm * (V(IN, VSS) - vtrip) + (V(OUT, VSS) - vtrip) / rout;
        I(IN, VSS) <+ ddt(cin * V(IN, VSS));
        I(OUT, VSS) <+ ddt(cout * V(OUT, VSS));
        I(IN, OUT) <+ ddt(cio * V(IN, OUT));
        I(VDD, VSS) <+ idd;
    end
endmodule
