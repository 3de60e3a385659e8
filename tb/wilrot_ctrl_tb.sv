// Wilrot controller bench
`timescale 1ns / 1ps
`default_nettype none

module wilrot_ctrl_tb;
    localparam real HALF   = 5000.0;   // 100 kHz
    localparam real SETTLE = 50.0;     // outputs settled after an edge
    localparam real VREF   = 0.5;
    localparam real VX     = 4.088e-3;
    localparam int  NRAND  = 16;
    localparam int  SEED   = 7;

    // ---- clock, stimulus ----
    logic clk = 1'b0;
    always #(HALF) clk = ~clk;

    logic       rst_n = 1'b1;      // high at power-up: the first reset is an assertion, with its edge
    logic       trim_load = 1'b0;
    logic [4:0] trim_in = 5'd0;
    real        vinp = 0.0, vinn = 0.0, vos = 0.0;

    // ---- controller ----
    wire [7:0] ptr;
    wire [1:0] mode;
    wire [4:0] code;
    wire       tph, done, q;

    wilrot_ctrl dut (
        .clk(clk), .rst_n(rst_n), .trim_load(trim_load), .q(q),
        .trim_in0(trim_in[0]), .trim_in1(trim_in[1]), .trim_in2(trim_in[2]),
        .trim_in3(trim_in[3]), .trim_in4(trim_in[4]),
        .ptr0(ptr[0]), .ptr1(ptr[1]), .ptr2(ptr[2]), .ptr3(ptr[3]),
        .ptr4(ptr[4]), .ptr5(ptr[5]), .ptr6(ptr[6]), .ptr7(ptr[7]),
        .mode0(mode[0]), .mode1(mode[1]), .tph(tph),
        .trim_out0(code[0]), .trim_out1(code[1]), .trim_out2(code[2]),
        .trim_out3(code[3]), .trim_out4(code[4]), .done(done));

    // ---- the amplifier, driven by the controller ----
    real  out;
    logic valid;
    wilrot_model amp (
        .clk(clk), .ptr(ptr), .mode(mode), .tph(tph), .trim(code),
        .vinp(vinp), .vinn(vinn), .vref(VREF), .vos(vos),
        .out(out), .q(q), .valid(valid));

    // ---- a second amplifier, stepped by the bench through every code ----
    logic [1:0] o_mode = 2'b00;
    logic       o_tph = 1'b0;
    logic [4:0] o_trim = 5'd16;
    real        o_out;
    logic       o_q, o_valid;
    wilrot_model oracle (
        .clk(clk), .ptr(8'd0), .mode(o_mode), .tph(o_tph), .trim(o_trim),
        .vinp(vinp), .vinn(vinn), .vref(VREF), .vos(vos),
        .out(o_out), .q(o_q), .valid(o_valid));

    // TRIM_LOAD and TRIM_IN moving outside OFF, where they must change nothing
    bit wiggle_on = 0;
    int wseed = SEED + 1;
    always @(negedge clk) if (wiggle_on) begin
        trim_load <= $random(wseed);
        trim_in <= $random(wseed);
    end

    // ---- failures ----
    int failures = 0, checks = 0;
    string case_name = "";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s (t = %0.1f us)", case_name, what, $realtime / 1000.0);
        end
    endtask

    // outputs as one state
    function automatic bit is_off_state();
        return mode === 2'b00 && ptr === 8'd0 && code === 5'd16 && tph === 1'b0 && done === 1'b0;
    endfunction

    function automatic bit onehot(input logic [7:0] v);
        return !$isunknown(v) && $countones(v) == 1;
    endfunction

    // controller outputs change after a rise
    task automatic after_rise();
        @(posedge clk);
        #(SETTLE);
    endtask

    // asynchronous reset, at a time away from the clock edges
    task automatic reset_now(input string where);
        @(posedge clk);
        #(HALF / 2.0);
        rst_n = 1'b0;
        #(SETTLE);
        check(is_off_state(), $sformatf("%s: OFF not forced at once (mode %b ptr %b code %0d tph %b done %b)",
                                        where, mode, ptr, code, tph, done));
        check(valid === 1'b0, $sformatf("%s: VALID high in reset", where));
    endtask

    // release between edges; DONE's rise count after it (0: never)
    task automatic release_and_count(input bit expect_trim, input bit wiggle, output int done_at, output int trim_cycles);
        int rises;
        bit seen_trim;
        logic exp_tph;
        done_at = 0;
        trim_cycles = 0;
        seen_trim = 0;
        exp_tph = 1'b1;
        @(negedge clk);
        #(HALF / 2.0);
        rst_n = 1'b1;
        for (rises = 1; rises <= 60 && done_at == 0; rises++) begin
            after_rise();
            if (rises <= 2) begin
                check(is_off_state(), $sformatf("rise %0d after release: not OFF", rises));
            end else if (mode === 2'b01) begin
                seen_trim = 1;
                trim_cycles++;
                check(ptr === 8'd0, $sformatf("TRIM: PTR %b not cleared", ptr));
                check(done === 1'b0, "TRIM: DONE high");
                check(tph === exp_tph, $sformatf("TRIM cycle %0d: TPH %b, expected %b", trim_cycles, tph, exp_tph));
                check(valid === 1'b0, "TRIM: VALID high");
                if (trim_cycles == 1)
                    check(code === 5'd16, $sformatf("the search starts from code %0d, not 16", code));
                // five bit cycles, then one with no compare
                exp_tph = trim_cycles < 5;
            end else if (mode === 2'b10) begin
                check(done === 1'b1, "RUN without DONE");
                check(ptr === 8'd1, $sformatf("RUN starts with PTR %b, not unit 0", ptr));
                done_at = rises;
            end else begin
                check(0, $sformatf("rise %0d after release: mode %b", rises, mode));
            end
            if (rises == 3) begin
                check((mode === 2'b01) == expect_trim && (mode === 2'b10) == !expect_trim,
                      $sformatf("third rise after release: mode %b", mode));
                wiggle_on = wiggle;
            end
        end
        check(done_at != 0, "DONE never rose");
        check(done_at <= 48, $sformatf("DONE at rise %0d, after 48", done_at));
        check(seen_trim == expect_trim, expect_trim ? "no trim ran" : "a trim ran with TRIM_LOAD");
        if (expect_trim) begin
            check(trim_cycles == 6, $sformatf("%0d TRIM cycles, not 6", trim_cycles));
            check(done_at == 9, $sformatf("DONE at rise %0d, not 9", done_at));
        end else begin
            check(done_at == 3, $sformatf("DONE at rise %0d, not 3", done_at));
        end
    endtask

    // rotation: one-hot, one unit a cycle, every unit once in each 8 cycles
    task automatic check_rotation(input int cycles, input logic [4:0] held_code);
        logic [7:0] prev, seen;
        int n;
        prev = ptr;
        seen = ptr;
        for (n = 1; n <= cycles; n++) begin
            after_rise();
            check(mode === 2'b10, $sformatf("RUN cycle %0d: mode %b", n, mode));
            check(onehot(ptr), $sformatf("RUN cycle %0d: PTR %b not one-hot", n, ptr));
            check(ptr === {prev[6:0], prev[7]}, $sformatf("RUN cycle %0d: PTR %b after %b", n, ptr, prev));
            check(code === held_code, $sformatf("RUN cycle %0d: code %0d moved from %0d", n, code, held_code));
            check(done === 1'b1, $sformatf("RUN cycle %0d: DONE low", n));
            if (n % 8 == 0) begin
                check(seen === 8'hff, $sformatf("rotation ending at cycle %0d: units %b", n, seen));
                seen = 8'd0;
            end
            seen = seen | ptr;
            prev = ptr;
        end
    endtask

    // the code that the search should reach: the highest code with Q high
    task automatic oracle_code(output int expect_code, output bit monotone);
        int k, last_high;
        logic qk, prev_q;
        last_high = -1;
        monotone = 1;
        prev_q = 1'b1;
        @(posedge clk);
        #1;
        o_mode = 2'b01;
        // one cycle a code: reset in phi1 and integration in phi2 on it, Q after the rise
        for (k = 0; k < 32; k++) begin
            o_trim = k[4:0];
            o_tph = 1'b1;
            @(posedge clk);
            #1;
            qk = o_q;
            if (qk === 1'b1) last_high = k;
            if (qk !== 1'b0 && qk !== 1'b1) monotone = 0;
            if (qk === 1'b1 && prev_q !== 1'b1) monotone = 0;
            prev_q = qk;
            #1;
        end
        o_mode = 2'b00;
        o_tph = 1'b0;
        expect_code = last_high;   // -1: Q low at every code
    endtask

    // one search at a planted offset
    task automatic trim_case(input real offset, input string name, input bit wiggle = 0);
        int done_at, tcycles, want, lo, hi;
        bit mono;
        case_name = name;
        vos = offset;
        vinp = 0.0;
        vinn = 0.0;
        wiggle_on = 0;
        trim_load = 1'b0;
        reset_now("reset before the trim");
        fork
            oracle_code(want, mono);
            begin
                release_and_count(1'b1, wiggle, done_at, tcycles);
                check_rotation(16, code);
            end
        join
        wiggle_on = 0;
        trim_load = 1'b0;
        check(mono, "the model's Q is not monotone in the code");
        lo = want < 0 ? 0 : want;
        hi = (want < 0 || want == 31) ? lo : want + 1;
        check(code >= lo && code <= hi,
              $sformatf("vos %0.3f mV: code %0d, expected %0d to %0d", offset * 1e3, code, lo, hi));
        $display("case %-16s vos %8.3f mV  code %2d  expected %2d to %2d  done at rise %0d",
                 name, offset * 1e3, code, lo, hi, done_at);
    endtask

    // production trim: the code from TRIM_IN, no search
    task automatic load_case(input logic [4:0] k);
        int done_at, tcycles;
        case_name = $sformatf("load_%0d", k);
        vos = 0.0;
        trim_load = 1'b1;
        trim_in = k;
        reset_now("reset before TRIM_LOAD");
        release_and_count(1'b0, 1'b1, done_at, tcycles);
        check(code === k, $sformatf("TRIM_LOAD: code %0d, TRIM_IN %0d", code, k));
        check_rotation(16, k);
        wiggle_on = 0;
        trim_load = 1'b0;
        $display("case %-16s code %2d  done at rise %0d", case_name, code, done_at);
    endtask

    // reset in the middle of a trim: OFF at once, then a clean search
    task automatic reset_in_trim(input real offset);
        int n;
        case_name = "reset_in_trim";
        vos = offset;
        trim_load = 1'b0;
        reset_now("reset before the trim");
        @(negedge clk);
        #(HALF / 2.0);
        rst_n = 1'b1;
        for (n = 0; n < 7; n++) after_rise();     // rise 3 starts the trim; 5 cycles in
        check(mode === 2'b01, $sformatf("not in TRIM before the reset (mode %b)", mode));
        @(negedge clk);
        #(HALF / 3.0);
        rst_n = 1'b0;
        #(SETTLE);
        check(is_off_state(), $sformatf("reset in TRIM: OFF not forced at once (mode %b ptr %b code %0d tph %b done %b)",
                                        mode, ptr, code, tph, done));
        @(posedge clk);
        #(SETTLE);
        check(is_off_state(), "reset in TRIM: left OFF with RST_N low");
        trim_case(offset, "after_trim_reset");
    endtask

    // reset in the middle of a rotation
    task automatic reset_in_run();
        int n;
        case_name = "reset_in_run";
        trim_load = 1'b1;
        trim_in = 5'd9;
        vos = 0.0;
        reset_now("reset before RUN");
        @(negedge clk);
        #(HALF / 2.0);
        rst_n = 1'b1;
        for (n = 0; n < 8; n++) after_rise();     // RUN from rise 3, unit 5 now
        check(mode === 2'b10 && ptr === 8'b0010_0000, $sformatf("not at unit 5 of RUN (mode %b ptr %b)", mode, ptr));
        #(HALF / 4.0);                             // in phi1
        rst_n = 1'b0;
        #(SETTLE);
        check(is_off_state(), $sformatf("reset in RUN, phi1: OFF not forced at once (mode %b ptr %b code %0d done %b)",
                                        mode, ptr, code, done));
        check(valid === 1'b0, "reset in RUN: VALID high");
        rst_n = 1'b1;
        trim_load = 1'b0;
        for (n = 0; n < 4; n++) after_rise();
        check(mode === 2'b01, "released after the RUN reset: no trim");
        @(negedge clk);
        #(HALF / 2.0);                             // in phi2
        rst_n = 1'b0;
        #(SETTLE);
        check(is_off_state(), "reset in TRIM, phi2: OFF not forced at once");
    endtask

    // the model in RUN: VALID, and a gain near 7 over one rotation
    task automatic gain_case();
        real z[8], s[8], g;
        int n;
        logic [7:0] fb;
        case_name = "gain";
        trim_load = 1'b1;
        trim_in = 5'd16;
        vos = 0.0;
        vinp = 0.0;
        vinn = 0.0;
        reset_now("reset before RUN");
        @(negedge clk);
        #(HALF / 2.0);
        rst_n = 1'b1;
        for (n = 0; n < 5; n++) after_rise();
        for (n = 0; n < 8; n++) begin
            fb = ptr;
            after_rise();
            z[$clog2(fb)] = out - VREF;
        end
        vinp = VX / 2.0;
        vinn = -VX / 2.0;
        after_rise();                              // one cycle to take the step
        for (n = 0; n < 8; n++) begin
            fb = ptr;
            after_rise();
            s[$clog2(fb)] = out - VREF;
        end
        g = 0.0;
        for (n = 0; n < 8; n++) g += (s[n] - z[n]) / VX / 8.0;
        check(g > 6.93 && g < 7.07, $sformatf("gain over a rotation %0.5f", g));
        @(negedge clk);
        #(HALF / 2.0);
        check(valid === 1'b1, "VALID low in phi2 of RUN");
        $display("case %-16s gain %0.5f", case_name, g);
        vinp = 0.0;
        vinn = 0.0;
    endtask

    // ---- the cases ----
    real fixed_mv[$] = '{-25.0, -12.0, -9.6, -9.0, -6.0, -3.1, -1.0, -0.35, 0.0,
                          0.25, 1.0, 3.1, 6.0, 9.0, 9.6, 12.0, 25.0};
    initial begin
        int seed, i;
        real r;
        seed = SEED;
        $display("Wilrot controller bench");
        foreach (fixed_mv[i]) trim_case(fixed_mv[i] * 1e-3, $sformatf("fixed_%0d", i));
        for (i = 0; i < NRAND; i++) begin
            r = ($unsigned($random(seed)) % 22001) / 1000.0 - 11.0;
            trim_case(r * 1e-3, $sformatf("random_%0d", i), 1'b1);
        end
        load_case(5'd0);
        load_case(5'd31);
        load_case(5'd21);
        load_case(5'd10);
        reset_in_trim(2.2e-3);
        reset_in_run();
        gain_case();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a hung bench is a failure too
    initial begin
        #(2.0 * HALF * 20000);
        $display("FAIL bench: timed out");
        $display("failures = %0d", failures + 1);
        $finish;
    end
endmodule

`default_nettype wire
