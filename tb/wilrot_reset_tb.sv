// Wilrot controller reset test
`timescale 1ns / 1ps
`default_nettype none

module wilrot_reset_tb;
    localparam real HALF   = 5000.0;   // 100 kHz
    localparam real SETTLE = 50.0;     // outputs settled after an edge

    // every input unknown at power-up
    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       trim_load = 1'bx;
    logic [4:0] trim_in = 5'bx;
    logic       q = 1'bx;

    wire [7:0] ptr;
    wire [1:0] mode;
    wire [4:0] code;
    wire       tph, done;

    wilrot_ctrl dut (
        .clk(clk), .rst_n(rst_n), .trim_load(trim_load), .q(q),
        .trim_in0(trim_in[0]), .trim_in1(trim_in[1]), .trim_in2(trim_in[2]),
        .trim_in3(trim_in[3]), .trim_in4(trim_in[4]),
        .ptr0(ptr[0]), .ptr1(ptr[1]), .ptr2(ptr[2]), .ptr3(ptr[3]),
        .ptr4(ptr[4]), .ptr5(ptr[5]), .ptr6(ptr[6]), .ptr7(ptr[7]),
        .mode0(mode[0]), .mode1(mode[1]), .tph(tph),
        .trim_out0(code[0]), .trim_out1(code[1]), .trim_out2(code[2]),
        .trim_out3(code[3]), .trim_out4(code[4]), .done(done));

    wire [16:0] outs = {done, code, tph, mode, ptr};
    string names[17] = '{"ptr0", "ptr1", "ptr2", "ptr3", "ptr4", "ptr5", "ptr6", "ptr7",
                         "mode0", "mode1", "tph", "trim_out0", "trim_out1", "trim_out2",
                         "trim_out3", "trim_out4", "done"};

    // ---- watch: any unknown output once the reset has acted ----
    bit        armed = 0;
    bit [16:0] bad = '0;
    int        samples = 0;
    int        run_cycles = 0, trim_cycles = 0;

    task automatic look(input string when);
        samples++;
        for (int i = 0; i < 17; i++)
            if ((outs[i] !== 1'b0 && outs[i] !== 1'b1) && !bad[i]) begin
                bad[i] = 1'b1;
                $display("UNKNOWN %s = %b %s (t = %0.3f us)", names[i], outs[i], when, $realtime / 1000.0);
            end
    endtask

    always @(outs) if (armed) look("on a change");

    // the clock runs once the reset is low; unknown before
    bit clk_on = 0;
    always begin
        #(HALF);
        if (clk_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    always @(posedge clk) if (armed) begin
        #(SETTLE);
        look("after a CLK rise");
        if (mode === 2'b01) trim_cycles++;
        if (mode === 2'b10) run_cycles++;
    end
    always @(negedge clk) if (armed) begin
        #(SETTLE);
        look("after a CLK fall");
    end

    // the comparator: unknown until its first decision, at the CLK rise that ends the first TPH = 1 cycle
    int decisions = 0;
    always @(posedge clk) if (rst_n === 1'b1 && mode === 2'b01 && tph === 1'b1) begin
        q <= decisions[0] ^ decisions[2];
        decisions++;
    end

    task automatic assert_reset();
        rst_n = 1'b0;
        #(SETTLE);
        armed = 1;
        look("in reset");
    endtask

    // release between edges
    task automatic release_after(input int cycles);
        @(negedge clk);
        #(HALF / 2.0);
        rst_n = 1'b1;
        repeat (cycles) @(posedge clk);
        #(HALF / 3.0);
    endtask

    initial begin
        $display("Wilrot controller reset test");
        // power-up: every input unknown, the clock too
        #(3.0 * HALF);
        assert_reset();
        #(HALF);
        clk_on = 1;
        clk = 1'b0;
        repeat (3) @(posedge clk);
        // search: TRIM_LOAD known from the release, TRIM_IN unknown (not read), Q unknown till it decides
        trim_load = 1'b0;
        release_after(30);
        // reset in RUN, inputs back to unknown while it is low
        assert_reset();
        trim_load = 1'bx;
        q = 1'bx;
        decisions = 0;
        repeat (2) @(posedge clk);
        // production trim
        trim_load = 1'b1;
        trim_in = 5'd22;
        release_after(12);
        // reset in the middle of a search, Q unknown again
        assert_reset();
        trim_load = 1'b0;
        trim_in = 5'bx;
        q = 1'bx;
        decisions = 0;
        repeat (2) @(posedge clk);
        release_after(7);
        assert_reset();
        repeat (2) @(posedge clk);
        #(SETTLE);
        look("at the end");
        // a whole search (6 TRIM cycles) and five cycles of the broken one
        if (trim_cycles < 11 || run_cycles < 20) begin
            // no figure: the command bench fails on the missing line
            $display("reset test incomplete: %0d TRIM and %0d RUN cycles seen", trim_cycles, run_cycles);
        end else begin
            $display("samples = %0d", samples);
            $display("unknown_outputs = %0d", $countones(bad));
        end
        $finish;
    end
endmodule

`default_nettype wire
