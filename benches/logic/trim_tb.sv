// ---------------------------------------------------------------------------
// trim_tb.sv  self-checking testbench of the trim logic
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module trim_tb;

    // -----------------------------------------------------------------------
    // Limits
    // -----------------------------------------------------------------------
    localparam real    PERIOD        = 31.25;
    localparam real    RESIDUAL_MAX  = 2.5;
    localparam integer DONE_CLOCKS   = 880;
    localparam integer TIMEOUT       = 1000;
    localparam integer MAX_DECISIONS = 112;
    localparam integer WAIT_CLOCKS   = 80;
    localparam integer HOLD_CLOCKS   = 40;
    localparam integer KEY_COUNT     = 33;

    // -----------------------------------------------------------------------
    // Device under test
    // -----------------------------------------------------------------------
    reg        CLK   = 1'b0;
    reg        RST_N = 1'b0;
    reg        START = 1'b0;
    reg        CMP   = 1'b0;
    wire       DONE, TRIM_FAIL, CHOP, SEL_Q, AZ, LATCH, DET_EN;
    wire [7:0] CODE_I, CODE_Q;

    always #(PERIOD / 2.0) CLK = ~CLK;

    trim dut (
        .CLK       (CLK),
        .RST_N     (RST_N),
        .START     (START),
        .CMP       (CMP),
        .DONE      (DONE),
        .TRIM_FAIL (TRIM_FAIL),
        .CODE_I    (CODE_I),
        .CODE_Q    (CODE_Q),
        .CHOP      (CHOP),
        .SEL_Q     (SEL_Q),
        .AZ        (AZ),
        .LATCH     (LATCH),
        .DET_EN    (DET_EN)
    );

    wire [22:0] outputs = {DONE, TRIM_FAIL, CODE_I, CODE_Q, CHOP, SEL_Q, AZ, LATCH, DET_EN};

    // Register probe for the hold check after DONE. The gate-level probe is
    // generated from the netlist: every flip-flop's outputs and clock pin.
`ifdef GATE
    `include "gate_probe.vh"
`else
    wire flop_clock = dut.gated_clock;
    wire [68:0] flop_state = {dut.reset_sync, dut.start_sync, dut.now};
`endif

    // -----------------------------------------------------------------------
    // Part figures
    // -----------------------------------------------------------------------
    real    leak_re, leak_im, ui_re, ui_im, uq_re, uq_im;
    real    wi [0:7];
    real    wq [0:7];
    real    zero_i, zero_q, ai_re, ai_im, aq_re, aq_im;
    real    det_offset_i, det_offset_q, cmp_offset, noise_sigma;
    integer seed;

    // Bench-only keys
    integer stuck;
    integer reset_at;
    string  expect_kind;
    string  case_name;

    reg [KEY_COUNT-1:0] given;

    // -----------------------------------------------------------------------
    // Loop model
    // -----------------------------------------------------------------------
    function real dac_i(input [7:0] code);
        integer k;
        begin
            dac_i = -zero_i;
            for (k = 0; k < 8; k = k + 1)
                if (code[k] === 1'b1) dac_i = dac_i + wi[k];
        end
    endfunction

    function real dac_q(input [7:0] code);
        integer k;
        begin
            dac_q = -zero_q;
            for (k = 0; k < 8; k = k + 1)
                if (code[k] === 1'b1) dac_q = dac_q + wq[k];
        end
    endfunction

    function real carrier_re(input [7:0] code_i, input [7:0] code_q);
        carrier_re = leak_re + dac_i(code_i) * ui_re + dac_q(code_q) * uq_re;
    endfunction

    function real carrier_im(input [7:0] code_i, input [7:0] code_q);
        carrier_im = leak_im + dac_i(code_i) * ui_im + dac_q(code_q) * uq_im;
    endfunction

    function real residual(input [7:0] code_i, input [7:0] code_q);
        real re, im;
        begin
            re = carrier_re(code_i, code_q);
            im = carrier_im(code_i, code_q);
            residual = $sqrt(re * re + im * im);
        end
    endfunction

    // Detector output: the chopped term Re(c conj(a)) plus an offset that
    // the chopper does not move
    function real detector_output(input dummy);
        real re, im, term, offset;
        begin
            re = carrier_re(CODE_I, CODE_Q);
            im = carrier_im(CODE_I, CODE_Q);
            if (SEL_Q === 1'b1) begin
                term   = re * aq_re + im * aq_im;
                offset = det_offset_q;
            end else begin
                term   = re * ai_re + im * ai_im;
                offset = det_offset_i;
            end
            if (DET_EN !== 1'b1)     detector_output = 0.0;
            else if (CHOP === 1'b1)  detector_output = term + offset;
            else                     detector_output = -term + offset;
        end
    endfunction

    // -----------------------------------------------------------------------
    // Comparator
    // -----------------------------------------------------------------------
    // CMP is unknown while the latch regenerates and valid 0.4 clock after
    // the LATCH edge, so a sample taken early is caught as an unknown code.
    real    detector_settled, az_sample, compare_sample, noise;
    integer noise_seed;
    reg     decision;

    // The detector settles a quarter clock after its inputs move, so the
    // auto-zero sample still holds the CHOP-low level when CHOP rises at
    // the edge that ends auto-zero
    always @(CODE_I or CODE_Q or SEL_Q or CHOP or DET_EN)
        detector_settled <= #(PERIOD / 4.0) detector_output(1'b0);

    always @(negedge AZ)
        az_sample = detector_settled;

    always @(posedge LATCH) begin
        compare_sample = detector_settled;
        noise    = noise_sigma * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
        decision = (compare_sample - az_sample + cmp_offset + noise) > 0.0;
        if (stuck >= 0) begin
            CMP = stuck[0];
        end else begin
            CMP = 1'bx;
            CMP <= #(0.4 * PERIOD) decision;
        end
    end

    // -----------------------------------------------------------------------
    // Clock count from START
    // -----------------------------------------------------------------------
    reg     counting = 1'b0;
    integer clocks;

    always @(posedge CLK)
        if (counting) clocks = clocks + 1;

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------
    reg     x_check = 1'b0;
    integer x_errors;

    always @(outputs or x_check)
        if (x_check && ^outputs === 1'bx) x_errors = x_errors + 1;

    // -----------------------------------------------------------------------
    // Register hold after DONE
    // -----------------------------------------------------------------------
    reg     after_done = 1'b0;
    integer toggles;

    always @(flop_state or flop_clock)
        if (after_done) toggles = toggles + 1;

    // -----------------------------------------------------------------------
    // Control protocol
    // -----------------------------------------------------------------------
    // One sample a clock, at the falling edge. A LATCH sample must end
    // apply (2), auto-zero (2), compare (2) and decide (1) with codes and
    // SEL_Q held, and decisions follow each other every 7 clocks.
    reg     monitor = 1'b0;
    reg     [20:0] history [0:6];
    integer decisions, az_clocks, protocol_errors, last_latch, first_az;
    string  protocol_note;

    `define S_DET_EN(s) s[20]
    `define S_SEL_Q(s)  s[19]
    `define S_CHOP(s)   s[18]
    `define S_AZ(s)     s[17]
    `define S_LATCH(s)  s[16]
    `define S_CODES(s)  s[15:0]

    task protocol_error(input string note);
        begin
            if (protocol_errors == 0) protocol_note = note;
            protocol_errors = protocol_errors + 1;
        end
    endtask

    always @(negedge CLK) if (monitor) begin : protocol
        integer k;
        reg [20:0] now;
        now = {DET_EN, SEL_Q, CHOP, AZ, LATCH, CODE_I, CODE_Q};
        for (k = 6; k > 0; k = k - 1) history[k] = history[k - 1];
        history[0] = now;

        if (AZ === 1'b1 && LATCH === 1'b1) protocol_error("AZ and LATCH high together");
        if ((AZ === 1'b1 || LATCH === 1'b1) && DET_EN !== 1'b1) protocol_error("AZ or LATCH with the detector off");
        if (AZ === 1'b1 && CHOP !== 1'b0) protocol_error("auto-zero with CHOP high");
        if (DONE === 1'b1 && (DET_EN !== 1'b0 || AZ !== 1'b0 || LATCH !== 1'b0))
            protocol_error("detector on after DONE");

        if (AZ === 1'b1) begin
            az_clocks = az_clocks + 1;
            if (first_az < 0) first_az = clocks;
        end

        if (LATCH === 1'b1) begin
            decisions = decisions + 1;
            if (last_latch >= 0 && clocks - last_latch != 7) protocol_error("decisions not 7 clocks apart");
            last_latch = clocks;
            for (k = 0; k < 7; k = k + 1) begin
                if (`S_CODES(history[k]) !== `S_CODES(now) || `S_SEL_Q(history[k]) !== `S_SEL_Q(now))
                    protocol_error("code or SEL_Q moved within a decision");
                if (`S_DET_EN(history[k]) !== 1'b1) protocol_error("detector off within a decision");
            end
            if (`S_AZ(history[6]) !== 1'b0 || `S_LATCH(history[6]) !== 1'b0 ||
                `S_AZ(history[5]) !== 1'b0 || `S_LATCH(history[5]) !== 1'b0)
                protocol_error("apply step shorter than 2 clocks");
            if (`S_AZ(history[4]) !== 1'b1 || `S_CHOP(history[4]) !== 1'b0 || `S_LATCH(history[4]) !== 1'b0 ||
                `S_AZ(history[3]) !== 1'b1 || `S_CHOP(history[3]) !== 1'b0 || `S_LATCH(history[3]) !== 1'b0)
                protocol_error("auto-zero step not 2 clocks with CHOP low");
            if (`S_AZ(history[2]) !== 1'b0 || `S_CHOP(history[2]) !== 1'b1 || `S_LATCH(history[2]) !== 1'b0 ||
                `S_AZ(history[1]) !== 1'b0 || `S_CHOP(history[1]) !== 1'b1 || `S_LATCH(history[1]) !== 1'b0)
                protocol_error("compare step not 2 clocks with CHOP high");
            if (CHOP !== 1'b1) protocol_error("decide step with CHOP low");
        end
    end

    // -----------------------------------------------------------------------
    // Case run
    // -----------------------------------------------------------------------
    integer phase_seed;
    integer code_i_done, code_q_done, trim_fail_done, done_seen, clocks_done;
    real    residual_done;
    integer reset_errors;
    string  reset_note;

    function real random_phase(input dummy);
        random_phase = PERIOD * (0.05 + 0.9 * ($unsigned($random(phase_seed)) % 1000) / 1000.0);
    endfunction

    task check_reset_state(input string when);
        begin
            if (CODE_I !== 8'd128 || CODE_Q !== 8'd128 || DONE !== 1'b0 || TRIM_FAIL !== 1'b0 ||
                DET_EN !== 1'b0 || AZ !== 1'b0 || LATCH !== 1'b0) begin
                if (reset_errors == 0) reset_note = {"wrong state after ", when};
                reset_errors = reset_errors + 1;
            end
        end
    endtask

    // Reset at a random phase, checked half a clock later
    task apply_reset(input string when);
        begin
            monitor = 1'b0;
            counting = 1'b0;
            #(random_phase(1'b0));
            RST_N = 1'b0;
            START = 1'b0;
            #(PERIOD / 2.0);
            x_check = 1'b1;
            check_reset_state(when);
            repeat (3) @(posedge CLK);
            check_reset_state(when);
            #(random_phase(1'b0));
            RST_N = 1'b1;
            repeat (4) @(posedge CLK);
            check_reset_state("idle after reset");
        end
    endtask

    task launch;
        integer k;
        begin
            for (k = 0; k < 7; k = k + 1) history[k] = 21'd0;
            decisions  = 0;
            az_clocks  = 0;
            last_latch = -1;
            first_az   = -1;
            clocks     = 0;
            monitor    = 1'b1;
            #(random_phase(1'b0));
            START    = 1'b1;
            counting = 1'b1;
        end
    endtask

    task run_case;
        integer k, start_width;
        reg [22:0] held_outputs;
        begin
            x_errors        = 0;
            toggles         = 0;
            protocol_errors = 0;
            reset_errors    = 0;
            protocol_note   = "";
            reset_note      = "";
            noise_seed      = seed;
            phase_seed      = seed ^ 32'h5a5a_1234;
            CMP             = 1'b0;
            x_check         = 1'b0;

            apply_reset("reset");
            launch;
            start_width = 1 + ($unsigned($random(phase_seed)) % 20);

            // START pulse, then an optional reset in the middle of the run
            done_seen = 0;
            while (!done_seen && clocks < TIMEOUT) begin
                @(negedge CLK);
                if (clocks == start_width) START = 1'b0;
                if (reset_at > 0 && clocks == reset_at) begin
                    apply_reset("reset during a search");
                    reset_at = 0;
                    launch;
                end
                if (DONE === 1'b1) done_seen = 1;
            end
            counting    = 1'b0;
            clocks_done = clocks;
            START       = 1'b0;

            code_i_done    = CODE_I;
            code_q_done    = CODE_Q;
            trim_fail_done = (TRIM_FAIL === 1'b1);
            residual_done  = residual(CODE_I, CODE_Q);

            // Nothing may move after DONE, whatever START and CMP do. The last
            // gated clock pulse ends at this falling edge, so the watch starts
            // at the next rising edge.
            if (done_seen) begin
                @(posedge CLK);
                #1;
                held_outputs = outputs;
                after_done   = 1'b1;
                for (k = 0; k < HOLD_CLOCKS; k = k + 1) begin
                    @(negedge CLK);
                    if (outputs !== held_outputs) toggles = toggles + 1;
                    #(PERIOD / 4.0);
                    CMP   = $random(phase_seed);
                    START = $random(phase_seed);
                end
                @(negedge CLK);
                after_done = 1'b0;
                START = 1'b0;
            end
            monitor = 1'b0;
            x_check = 1'b0;
            if (az_clocks != 2 * decisions) protocol_error("auto-zero without its decision");
            if (reset_at > 0) begin
                if (reset_errors == 0) reset_note = "search ended before its reset";
                reset_errors = reset_errors + 1;
            end
            if (first_az >= 0 && first_az < WAIT_CLOCKS + 2) protocol_error("search began before the wait ended");
        end
    endtask

    // Verdict of one case in the case list
    task judge;
        string verdict, reason;
        begin
            reason = "";
            if (!done_seen)                          reason = "no DONE";
            else if (clocks_done > DONE_CLOCKS)      reason = "DONE too late";
            else if (x_errors > 0)                   reason = "unknown output";
            else if (reset_errors > 0)               reason = reset_note;
            else if (protocol_errors > 0)            reason = {"protocol: ", protocol_note};
            else if (decisions > MAX_DECISIONS)      reason = "too many decisions";
            else if (toggles > 0)                    reason = "register or output toggled after DONE";
            else if (expect_kind == "trim" && trim_fail_done)
                                                     reason = "TRIM_FAIL on a leak in range";
            else if (expect_kind == "trim" && residual_done > RESIDUAL_MAX)
                                                     reason = "residual over 2.5 LSB";
            else if (expect_kind == "fail" && !trim_fail_done)
                                                     reason = "no TRIM_FAIL";
            else if (expect_kind == "fail" && (code_i_done != 128 || code_q_done != 128))
                                                     reason = "codes not at mid-scale";
            verdict = "PASS";
            if (reason != "") verdict = "FAIL";
            else              reason = "none";
            $display("RESULT %0s %0s code_i=%0d code_q=%0d trim_fail=%0d clocks=%0d decisions=%0d residual=%.3f reason=%0s",
                     case_name, verdict, code_i_done, code_q_done, trim_fail_done, clocks_done, decisions,
                     residual_done, reason);
        end
    endtask

    // -----------------------------------------------------------------------
    // Case files
    // -----------------------------------------------------------------------
    // Lines of "name value". A case list starts each case with "case NAME"
    // and adds "expect trim|fail"; a part file holds one part's figures.
    integer fd, status, cases_run;
    string  token, file_name;
    real    value;
    reg     part_mode, have_token;

    task fatal_input(input string note);
        begin
            $display("ERROR %0s: %0s", file_name, note);
            $fatal(1, "unreadable case input");
        end
    endtask

    task clear_case;
        integer k;
        begin
            given = 0;
            stuck = -1;
            reset_at = 0;
            if (part_mode) expect_kind = "none";
            else           expect_kind = "";
            for (k = 0; k < 8; k = k + 1) begin
                wi[k] = 0.0;
                wq[k] = 0.0;
            end
        end
    endtask

    task set_key(input string key, input real number);
        integer k, index;
        begin
            index = -1;
            if      (key == "leak_re")      begin leak_re = number;      index = 0;  end
            else if (key == "leak_im")      begin leak_im = number;      index = 1;  end
            else if (key == "ui_re")        begin ui_re = number;        index = 2;  end
            else if (key == "ui_im")        begin ui_im = number;        index = 3;  end
            else if (key == "uq_re")        begin uq_re = number;        index = 4;  end
            else if (key == "uq_im")        begin uq_im = number;        index = 5;  end
            else if (key == "zero_i")       begin zero_i = number;       index = 6;  end
            else if (key == "zero_q")       begin zero_q = number;       index = 7;  end
            else if (key == "ai_re")        begin ai_re = number;        index = 8;  end
            else if (key == "ai_im")        begin ai_im = number;        index = 9;  end
            else if (key == "aq_re")        begin aq_re = number;        index = 10; end
            else if (key == "aq_im")        begin aq_im = number;        index = 11; end
            else if (key == "det_offset_i") begin det_offset_i = number; index = 12; end
            else if (key == "det_offset_q") begin det_offset_q = number; index = 13; end
            else if (key == "cmp_offset")   begin cmp_offset = number;   index = 14; end
            else if (key == "noise_sigma")  begin noise_sigma = number;  index = 15; end
            else if (key == "seed")         begin seed = $rtoi(number);  index = 16; end
            else begin
                for (k = 0; k < 8; k = k + 1) begin
                    if (key == $sformatf("wi%0d", k)) begin wi[k] = number; index = 17 + k; end
                    if (key == $sformatf("wq%0d", k)) begin wq[k] = number; index = 25 + k; end
                end
            end
            if (index < 0) fatal_input({"unknown name ", key});
            if (given[index]) fatal_input({"name given twice: ", key});
            if (key == "noise_sigma" && number < 0.0) fatal_input("negative noise_sigma");
            if (key == "seed" && (number < 0.0 || number != $rtoi(number))) fatal_input("seed is not a whole number");
            given[index] = 1'b1;
        end
    endtask

    task read_token;
        begin
            status = $fscanf(fd, "%s", token);
            have_token = (status == 1);
        end
    endtask

    // Reads keys up to the next "case" or the end of the file
    task read_case;
        string word;
        begin
            clear_case;
            read_token;
            while (have_token && token != "case") begin
                if (token == "expect") begin
                    status = $fscanf(fd, "%s", word);
                    if (status != 1 || (word != "trim" && word != "fail")) fatal_input("expect is not trim or fail");
                    expect_kind = word;
                end else if (token == "stuck" || token == "reset_at") begin
                    status = $fscanf(fd, "%f", value);
                    if (status != 1) fatal_input({"no number after ", token});
                    if (token == "stuck") stuck = $rtoi(value);
                    else                  reset_at = $rtoi(value);
                end else begin
                    word = token;
                    status = $fscanf(fd, "%f", value);
                    if (status != 1) fatal_input({"no number after ", word});
                    set_key(word, value);
                end
                read_token;
            end
            if (given != {KEY_COUNT{1'b1}}) fatal_input({"missing names in ", case_name});
            if (expect_kind == "") fatal_input({"no expect line in ", case_name});
        end
    endtask

    initial begin
        cases_run = 0;
        stuck = -1;
        if ($value$plusargs("part=%s", file_name)) begin
            part_mode = 1'b1;
            fd = $fopen(file_name, "r");
            if (fd == 0) fatal_input("cannot open");
            case_name = "part";
            read_case;
            if (have_token) fatal_input("a part file holds one part, with no case line");
            $fclose(fd);
            run_case;
            if (x_errors > 0 || protocol_errors > 0 || reset_errors > 0 || toggles > 0) begin
                $display("ERROR part: unknown outputs %0d, protocol errors %0d (%0s), reset errors %0d, toggles %0d",
                         x_errors, protocol_errors, protocol_note, reset_errors, toggles);
                $fatal(1, "the search broke the control protocol");
            end
            $display("code_i = %0d", code_i_done);
            $display("code_q = %0d", code_q_done);
            $display("done = %0d", done_seen);
            $display("trim_fail = %0d", trim_fail_done);
            $display("clocks = %0d", clocks_done);
            $display("residual_lsb = %.4f", residual_done);
        end else if ($value$plusargs("cases=%s", file_name)) begin
            part_mode = 1'b0;
            fd = $fopen(file_name, "r");
            if (fd == 0) fatal_input("cannot open");
            read_token;
            if (!have_token || token != "case") fatal_input("a case list starts with a case line");
            while (have_token) begin
                status = $fscanf(fd, "%s", case_name);
                if (status != 1) fatal_input("case line without a name");
                read_case;
                run_case;
                judge;
                cases_run = cases_run + 1;
            end
            $fclose(fd);
            $display("SUMMARY cases=%0d", cases_run);
        end else begin
            file_name = "(none)";
            fatal_input("give +part=FILE or +cases=FILE");
        end
        $finish(0);
    end

endmodule
