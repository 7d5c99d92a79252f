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
            0: begin vtrip = 6.392154e-01; idd = 3.907810e-05; gm = 5.184335e-04; rout = 1.034026e+05; cin = 1.390477e-13; cout = 1.400396e-14; cio = 2.329781e-14; end
            1: begin vtrip = 6.392152e-01; idd = 4.689346e-05; gm = 6.221203e-04; rout = 8.616891e+04; cin = 1.531540e-13; cout = 1.398643e-14; cio = 2.338560e-14; end
            2: begin vtrip = 6.392151e-01; idd = 5.470890e-05; gm = 7.258071e-04; rout = 7.385911e+04; cin = 1.672604e-13; cout = 1.396889e-14; cio = 2.347339e-14; end
            3: begin vtrip = 6.392150e-01; idd = 6.252430e-05; gm = 8.294939e-04; rout = 6.462676e+04; cin = 1.813667e-13; cout = 1.395135e-14; cio = 2.356118e-14; end
            4: begin vtrip = 6.392149e-01; idd = 7.033980e-05; gm = 9.331807e-04; rout = 5.744603e+04; cin = 1.954731e-13; cout = 1.393382e-14; cio = 2.364897e-14; end
            5: begin vtrip = 6.392148e-01; idd = 8.597065e-05; gm = 1.140554e-03; rout = 4.700132e+04; cin = 2.236858e-13; cout = 1.389876e-14; cio = 2.382455e-14; end
            6: begin vtrip = 6.392147e-01; idd = 1.016016e-04; gm = 1.347928e-03; rout = 3.977036e+04; cin = 2.518985e-13; cout = 1.386370e-14; cio = 2.400013e-14; end
            7: begin vtrip = 6.392147e-01; idd = 1.172325e-04; gm = 1.555302e-03; rout = 3.446766e+04; cin = 2.801112e-13; cout = 1.382864e-14; cio = 2.417571e-14; end
        endcase

        I(OUT, VSS) <+ gm * (V(IN, VSS) - vtrip) + (V(OUT, VSS) - vtrip) / rout;
        I(IN, VSS) <+ ddt(cin * V(IN, VSS));
        I(OUT, VSS) <+ ddt(cout * V(OUT, VSS));
        I(IN, OUT) <+ ddt(cio * V(IN, OUT));
        I(VDD, VSS) <+ idd;
    end
endmodule
