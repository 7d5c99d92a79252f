// Testbench of the calibration FSM with a behavioural ring and an ideal reference

`timescale 1ns / 1fs

module cal_fsm_tb;
    parameter integer BITS = 5;
    parameter integer TARGET = 0;
    parameter integer COARSE_LOG2 = 0;
    parameter integer FINE_LOG2 = 0;
    parameter integer SETTLE = 0;
    parameter real REF_MHZ = 0.0;
    parameter real RING_MHZ = 0.0;

    localparam integer TOP = 2 ** BITS - 1;
    localparam integer MSB = 2 ** (BITS - 1);
    localparam integer FINE_PERIODS = 2 ** FINE_LOG2;
    localparam real REF_PERIOD = 1000.0 / REF_MHZ;
    localparam real TARGET_PERIOD = 1000.0 / RING_MHZ;

    reg ref_clk = 1'b0;
    reg ring = 1'b0;
    reg rst = 1'b1;
    wire [BITS-1:0] trim;
    wire done;
    wire [3:0] windows;

    cal_fsm #(
        .BITS(BITS),
        .TARGET(TARGET),
        .COARSE_LOG2(COARSE_LOG2),
        .FINE_LOG2(FINE_LOG2),
        .SETTLE(SETTLE)
    ) fsm (
        .ref_clk(ref_clk),
        .ring(ring),
        .rst(rst),
        .trim(trim),
        .done(done),
        .windows(windows)
    );

    always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

    // ring period in ns by code
    real period [0:TOP];
    reg stopped = 1'b1;
    real phase = 0.0;
    real next_edge;

    // We place the edges on absolute times, so that the rounding of each
    // delay to 1 fs does not add up over a run. A case restarts the block
    // (disable oscillator) to start the ring phase fraction of a reference
    // period after a reference edge. An unknown trim or a period that is not
    // positive would loop at zero delay, so the ring then waits for the next
    // reference edge.
    always begin : oscillator
        ring = 1'b0;
        @(posedge ref_clk);
        next_edge = $realtime + phase * REF_PERIOD;
        while (!stopped) begin
            if (^trim === 1'bx || !(period[trim] > 0.0)) begin
                @(posedge ref_clk);
                next_edge = $realtime + phase * REF_PERIOD;
            end else begin
                next_edge = next_edge + period[trim] / 2.0;
                #(next_edge - $realtime) ring = ~ring;
            end
        end
        wait (!stopped);
    end

    // ring models
    integer code;

    // frequency from low to high times the target, steps of near equal ratio
    task sweep(input real low, input real high);
        real x;
        for (code = 0; code <= TOP; code = code + 1) begin
            x = 1.0 * code / TOP;
            period[code] = TARGET_PERIOD / (low + (high - low) * x * (0.75 + 0.25 * x));
        end
    endtask

    task flat(input real ratio);
        for (code = 0; code <= TOP; code = code + 1)
            period[code] = TARGET_PERIOD / ratio;
    endtask

    // Exact rings. A count is the reference cycles over the fine window, and
    // a whole count makes FINE_PERIODS ring periods span exactly that many
    // reference periods, so every fine window counts the same at any phase
    // and the LSB and rounding decisions see no quantisation. The half
    // periods are then multiples of REF_PERIOD / (2 FINE_PERIODS), every ring
    // edge falls on that grid from the case's start, and the phases of these
    // cases lie near the middle of a grid step, so no ring edge meets a
    // reference edge. Codes beyond the pair are spread by spread counts a code.
    task pair(input integer lower, input integer low_count, input integer high_count, input integer spread);
        integer count;
        for (code = 0; code <= TOP; code = code + 1) begin
            if (code <= lower)
                count = low_count + (lower - code) * spread;
            else
                count = high_count - (code - lower - 1) * spread;
            period[code] = count * REF_PERIOD / FINE_PERIODS;
        end
    endtask

    function integer nearest();
        real miss;
        real least;
        begin
            nearest = 0;
            least = 2.0;
            for (code = 0; code <= TOP; code = code + 1) begin
                miss = TARGET_PERIOD / period[code] - 1.0;
                if (miss < 0.0)
                    miss = -miss;
                if (miss < least) begin
                    least = miss;
                    nearest = code;
                end
            end
        end
    endfunction

    // Counts below and above the target, 2 to 10 % off, whose frequency
    // errors differ least with the lower (sense 1) or the upper code (sense
    // -1) nearer, or the nearest counts with equal errors (sense 0). margin
    // is the difference of the errors times both counts.
    task closest(input integer sense, output integer low_count, output integer high_count);
        integer up;
        integer down;
        integer margin;
        integer least;
        integer first;
        integer last;
        begin
            first = sense == 0 ? 1 : (TARGET / 50 > 1 ? TARGET / 50 : 1);
            last = sense == 0 ? TARGET / 2 : TARGET / 10;
            least = 0;
            low_count = 0;
            high_count = 0;
            for (up = first; up <= last; up = up + 1)
                for (down = first; down <= (sense == 0 ? TARGET / 4 : last); down = down + 1) begin
                    margin = down * (TARGET + up) - up * (TARGET - down);
                    if (sense == 0 ? margin == 0 && low_count == 0
                            : sense * margin > 0 && (least == 0 || sense * margin < least)) begin
                        least = sense * margin;
                        low_count = TARGET + up;
                        high_count = TARGET - down;
                    end
                end
        end
    endtask

    // runs
    integer bound;
    integer hold;
    integer cycles;
    integer held;
    integer searched;
    reg steady;
    string failure = "";

    task start(input real ring_phase);
        begin
            rst = 1'b1;
            repeat (2) @(negedge ref_clk);
            phase = ring_phase;
            disable oscillator;
            repeat (2) @(negedge ref_clk);
            rst = 1'b0;
        end
    endtask

    task finish;
        begin
            cycles = 0;
            while (!done && cycles < bound) begin
                @(negedge ref_clk);
                cycles = cycles + 1;
            end
            held = trim;
            searched = windows;
            steady = done;
            repeat (hold) begin
                @(negedge ref_clk);
                if (trim !== held || windows !== searched || done !== 1'b1)
                    steady = 1'b0;
            end
        end
    endtask

    task search(input real ring_phase);
        begin
            start(ring_phase);
            finish;
        end
    endtask

    task check(input string run, input integer want_code, input integer want_windows);
        begin
            if (failure != "")
                ;
            else if (cycles >= bound)
                failure = $sformatf("%s: no code held after %0d reference cycles (trim %0d, windows %0d)",
                    run, bound, trim, windows);
            else if (held != want_code)
                failure = $sformatf("%s: held code %0d, expected %0d", run, held, want_code);
            else if (searched != want_windows)
                failure = $sformatf("%s: %0d windows, expected %0d", run, searched, want_windows);
            else if (!steady)
                failure = $sformatf("%s: trim left code %0d after done", run, held);
        end
    endtask

    task report(input string name);
        begin
            if (failure == "")
                $display("case %s: PASS", name);
            else
                $display("case %s: FAIL %s", name, failure);
            failure = "";
        end
    endtask

    // rounding between codes lower and lower + 1
    integer low_count;
    integer high_count;

    task round(input integer lower, input integer upper_held, input real ring_phase);
        if (low_count == 0) begin
            if (failure == "")
                failure = $sformatf("no two counts around %0d fit the case", TARGET);
        end else begin
            pair(lower, low_count, high_count, TARGET / 64);
            search(ring_phase);
            check($sformatf("%0d and %0d counts at codes %0d and %0d", low_count, high_count, lower, lower + 1),
                lower + upper_held, BITS + 1);
        end
    endtask

    // cases
    integer window;
    integer bit_index;
    integer odd_code;
    integer even_code;
    integer undisturbed;
    real match;

    initial begin
        if (TARGET <= 0 || REF_MHZ <= 0.0 || RING_MHZ <= 0.0) begin
            $display("case parameters: FAIL TARGET %0d, REF_MHZ %g, RING_MHZ %g", TARGET, REF_MHZ, RING_MHZ);
            $finish(0);
        end
        match = TARGET * REF_PERIOD / FINE_PERIODS / TARGET_PERIOD - 1.0;
        if (match > 1e-9 || match < -1e-9)
            failure = $sformatf("%0d reference cycles of %g ns are not %0d periods at %g MHz",
                TARGET, REF_PERIOD, FINE_PERIODS, RING_MHZ);
        report("parameters");

        // reset before the ring starts
        repeat (2) @(negedge ref_clk);

        // A window ends at its time-out, twice its nominal length, at the
        // latest, so twice the sum of the time-outs is ample for a search
        bound = 0;
        for (bit_index = 0; bit_index <= BITS; bit_index = bit_index + 1) begin
            window = COARSE_LOG2 + bit_index < FINE_LOG2 ? COARSE_LOG2 + bit_index : FINE_LOG2;
            bound = bound + 2 * (SETTLE + 2 ** window) * TARGET / FINE_PERIODS + 4;
        end
        hold = bound;
        bound = 2 * bound;
        odd_code = TOP * 2 / 5 | 1;
        even_code = TOP * 2 / 3 & ~1;

        sweep(0.823, 1.303);
        stopped = 1'b0;
        search(0.29);
        check("sweep", nearest(), BITS + 1);
        report("nearest");

        sweep(0.55, 0.87);
        search(0.61);
        check("slow sweep", TOP, BITS);
        report("slow-everywhere");

        sweep(1.15, 1.82);
        search(0.83);
        check("fast sweep", 0, BITS + 1);
        report("fast-everywhere");

        closest(1, low_count, high_count);
        round(odd_code, 0, 0.035);
        round(even_code, 0, 0.72);
        report("round-down");

        closest(-1, low_count, high_count);
        round(odd_code, 1, 0.41);
        round(even_code, 1, 0.91);
        report("round-up");

        closest(0, low_count, high_count);
        round(odd_code, 0, 0.66);
        round(even_code, 0, 0.29);
        report("tie");

        stopped = 1'b1;
        search(0.5);
        check("ring held at 0", TOP, BITS);
        report("stopped");
        stopped = 1'b0;

        flat(0.9);
        search(0.17);
        check("flat ring 10 % slow", TOP, BITS);
        report("flat-slow");

        flat(1.1);
        search(0.55);
        check("flat ring 10 % fast", 0, BITS + 1);
        report("flat-fast");

        // reset while the third window counts
        sweep(0.823, 1.303);
        search(0.47);
        check("undisturbed", nearest(), BITS + 1);
        undisturbed = held;
        start(0.47);
        cycles = 0;
        while (windows != 2 && cycles < bound) begin
            @(negedge ref_clk);
            cycles = cycles + 1;
        end
        repeat ((SETTLE + FINE_PERIODS) * TARGET / FINE_PERIODS / 2) @(negedge ref_clk);
        if (windows != 2 && failure == "")
            failure = $sformatf("windows %0d before the reset, expected 2", windows);
        rst = 1'b1;
        @(negedge ref_clk);
        if ((trim != MSB || windows != 0 || done) && failure == "")
            failure = $sformatf("trim %0d, windows %0d, done %b in reset", trim, windows, done);
        repeat (3) @(negedge ref_clk);
        rst = 1'b0;
        finish;
        check("after the reset", undisturbed, BITS + 1);
        report("reset-midway");

        // one code exactly at the target, its upper neighbour one count fast
        pair(odd_code, TARGET, TARGET - 1, TARGET / 64);
        search(0.035);
        check($sformatf("code %0d at the target", odd_code), nearest(), BITS + 1);
        pair(even_code, TARGET, TARGET - 1, TARGET / 64);
        search(0.41);
        check($sformatf("code %0d at the target", even_code), nearest(), BITS + 1);
        report("on-target");

        $display("cases done");
        $finish(0);
    end
endmodule
