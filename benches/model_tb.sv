// Wilrot model bench
`timescale 1ns / 1ps
`default_nettype none

// The controller and the model on one clock. The schedule (+schedule=FILE) holds segments, one a
// line: CYCLES VINP VINN VOS RST_N TRIM_LOAD TRIM_IN; each applies mid-phi1 and holds that many
// cycles. The CLK rise that ends cycle n prints one line: n, VALID, feedback unit, OUT, Q, trim
// code, DONE, settling error (cycle n runs from CLK rise n, the first at 1 us).
module model_tb #(
    parameter real VOS_DEFAULT = 0.0,
    parameter real C0 = 1.0e-12, C1 = 1.0e-12, C2 = 1.0e-12, C3 = 1.0e-12,
    parameter real C4 = 1.0e-12, C5 = 1.0e-12, C6 = 1.0e-12, C7 = 1.0e-12,
    parameter real CP = 0.5e-12, COV = 0.0,
    parameter real A0 = 1.0e5, A0_M20 = 1.0e5, A0_M10 = 1.0e5, A0_M05 = 1.0e5, A0_P05 = 1.0e5,
    parameter real A0_P10 = 1.0e5, A0_P20 = 1.0e5, GBW = 8.0e6, VDD = 1.8,
    parameter real STEP = 0.6e-3, VCMP = 0.0, QINJ = 0.0, T_BREAK = 230e-9,
    parameter real SIG_VG = 0.0, SIG_OUT = 0.0,
    parameter integer SEED = 1,
    parameter real VREF = 0.5
);
    logic clk = 1'b0, rst_n = 1'b0, trim_load = 1'b1;
    logic [4:0] trim_in = 5'd16;
    real vinp = 2.5, vinn = 2.5, vos = 0.0, vref = VREF;
    wire [7:0] ptr;
    wire [1:0] mode;
    wire tph, done;
    wire [4:0] trim;
    real out;
    wire q, valid;

    wilrot_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .trim_load(trim_load), .q(q),
        .trim_in0(trim_in[0]), .trim_in1(trim_in[1]), .trim_in2(trim_in[2]), .trim_in3(trim_in[3]),
        .trim_in4(trim_in[4]),
        .ptr0(ptr[0]), .ptr1(ptr[1]), .ptr2(ptr[2]), .ptr3(ptr[3]), .ptr4(ptr[4]), .ptr5(ptr[5]),
        .ptr6(ptr[6]), .ptr7(ptr[7]), .mode0(mode[0]), .mode1(mode[1]), .tph(tph),
        .trim_out0(trim[0]), .trim_out1(trim[1]), .trim_out2(trim[2]), .trim_out3(trim[3]),
        .trim_out4(trim[4]), .done(done)
    );

    wilrot_model #(
        .VOS_DEFAULT(VOS_DEFAULT), .C0(C0), .C1(C1), .C2(C2), .C3(C3), .C4(C4), .C5(C5), .C6(C6),
        .C7(C7), .CP(CP), .COV(COV), .A0(A0), .A0_M20(A0_M20), .A0_M10(A0_M10), .A0_M05(A0_M05),
        .A0_P05(A0_P05), .A0_P10(A0_P10), .A0_P20(A0_P20), .GBW(GBW), .VDD(VDD),
        .STEP(STEP), .VCMP(VCMP), .QINJ(QINJ), .T_BREAK(T_BREAK), .SIG_VG(SIG_VG),
        .SIG_OUT(SIG_OUT), .SEED(SEED)
    ) model (
        .clk(clk), .ptr(ptr), .mode(mode), .tph(tph), .trim(trim), .vinp(vinp), .vinn(vinn),
        .vref(vref), .vos(vos), .out(out), .q(q), .valid(valid)
    );

    // 100 kHz, rises at 1 us + n x 10 us
    initial begin
        #1000;
        forever begin
            clk = 1'b1; #5000;
            clk = 1'b0; #5000;
        end
    end

    integer fd, n, cycles, rn, tl, ti, cycle = -1;
    real a, b, v;
    string path;

    // VALID as it stood at the sampling instant, before its fall
    logic valid_at_rise;
    always @(posedge clk) begin
        valid_at_rise = valid;
        #1;
        $display("s %0d %0d %0d %.12e %0d %0d %0d %.6e", cycle, valid_at_rise, model.fb, out, q, trim, done,
                 model.settle_err);
        cycle = cycle + 1;
    end

    initial begin
        if (!$value$plusargs("schedule=%s", path)) begin
            $display("model_tb: error: no +schedule=FILE");
            $finish;
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("model_tb: error: can't open %s", path);
            $finish;
        end
        #3000;  // mid-phi1 of cycle 0
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%d %f %f %f %d %d %d\n", cycles, a, b, v, rn, tl, ti);
            if (n != 7) begin
                if (n > 0) $display("model_tb: error: garbled schedule line");
                break;
            end
            vinp = a; vinn = b; vos = v; rst_n = rn[0]; trim_load = tl[0]; trim_in = ti[4:0];
            #(cycles * 10000.0);
        end
        $fclose(fd);
        $display("end %0d", cycle);
        $finish;
    end
endmodule

`default_nettype wire
