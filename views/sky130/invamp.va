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
            0: begin vtrip = 7.299686e-01; idd = 1.589813e-05; gm = 4.135079e-04; rout = 3.015001e+05; cin = 1.179611e-13; cout = 1.488097e-14; cio = 1.173847e-14; end
            1: begin vtrip = 7.299685e-01; idd = 2.119647e-05; gm = 5.513437e-04; rout = 2.261257e+05; cin = 1.293531e-13; cout = 1.490112e-14; cio = 1.170359e-14; end
            2: begin vtrip = 7.299685e-01; idd = 2.649509e-05; gm = 6.891794e-04; rout = 1.809008e+05; cin = 1.407452e-13; cout = 1.492127e-14; cio = 1.166872e-14; end
            3: begin vtrip = 7.299684e-01; idd = 3.179359e-05; gm = 8.270152e-04; rout = 1.507509e+05; cin = 1.521372e-13; cout = 1.494142e-14; cio = 1.163384e-14; end
            4: begin vtrip = 7.299684e-01; idd = 4.239102e-05; gm = 1.102687e-03; rout = 1.130633e+05; cin = 1.749213e-13; cout = 1.498172e-14; cio = 1.156409e-14; end
            5: begin vtrip = 7.299683e-01; idd = 4.768950e-05; gm = 1.240522e-03; rout = 1.005008e+05; cin = 1.863134e-13; cout = 1.500187e-14; cio = 1.152922e-14; end
            6: begin vtrip = 7.299683e-01; idd = 6.358546e-05; gm = 1.654030e-03; rout = 7.537564e+04; cin = 2.204896e-13; cout = 1.506232e-14; cio = 1.142459e-14; end
            7: begin vtrip = 7.299683e-01; idd = 7.948164e-05; gm = 2.067537e-03; rout = 6.030054e+04; cin = 2.546657e-13; cout = 1.512278e-14; cio = 1.131997e-14; end
        endcase

        I(OUT, VSS) <+ gm * (V(IN, VSS) - vtrip) + (V(OUT, VSS) - vtrip) / rout;
        I(IN, VSS) <+ ddt(cin * V(IN, VSS));
        I(OUT, VSS) <+ ddt(cout * V(OUT, VSS));
        I(IN, OUT) <+ ddt(cio * V(IN, OUT));
        I(VDD, VSS) <+ idd;
    end
endmodule
