// wilrot_ctrl: the controller of Wilrot (docs/interfaces.md, architecture "Blocks").
//
// Modes, MODE1..0: 00 OFF (every switch open), 01 TRIM, 10 RUN.
// - RST_N asserts asynchronously and forces OFF, which can only open switches (R-7).
//   Its release is synchronised to CLK rise by two flops; the next CLK rise enters TRIM (or RUN with
//   TRIM_LOAD), so the mode changes only on a clock edge, through the phases block's non-overlap.
// - TRIM: a 5-bit successive-approximation search on the OTA's trim code, MSB first, two cycles a bit
//   (R-5): TPH = 0, RST on in phi1 and off in phi2; TPH = 1, open-loop integration with TRM on, the
//   comparator deciding at CLK fall. At the CLK rise that ends the TPH = 1 cycle the bit under test is
//   kept when Q = 1 (OUT above VREF: the code is too low; a higher code lowers OUT) and cleared when
//   Q = 0; the next bit is set. After the LSB, DONE rises and RUN starts with PTR0.
// - TRIM_LOAD high at release loads TRIM_IN in place of the search (production trim, benches).
// - RUN: the one-hot pointer PTR walks over the eight units, one place a CLK rise.
// Cycles from release to DONE: 2 (synchroniser) + 1 (entry) + 10 (search) = 13 (row trim_cycles <= 48).
//
// Scalar ports only, inputs first, so that ngspice's d_cosim maps them in this order.
`timescale 1ns / 1ps
`default_nettype none

module wilrot_ctrl (
    input  wire clk,
    input  wire rst_n,
    input  wire trim_load,
    input  wire q,
    input  wire trim_in0,
    input  wire trim_in1,
    input  wire trim_in2,
    input  wire trim_in3,
    input  wire trim_in4,
    output wire ptr0,
    output wire ptr1,
    output wire ptr2,
    output wire ptr3,
    output wire ptr4,
    output wire ptr5,
    output wire ptr6,
    output wire ptr7,
    output wire mode0,
    output wire mode1,
    output wire tph,
    output wire trim_out0,
    output wire trim_out1,
    output wire trim_out2,
    output wire trim_out3,
    output wire trim_out4,
    output wire done
);
    localparam logic [1:0] OFF = 2'b00, TRIM = 2'b01, RUN = 2'b10;

    logic [1:0] sync;          // reset release synchroniser
    logic [1:0] mode;
    logic [7:0] ptr;
    logic [4:0] code;
    logic [2:0] bit_idx;       // the bit under test, 4 (MSB) down to 0
    logic       phase;         // TPH
    logic       done_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode    <= OFF;
            ptr     <= 8'd0;
            code    <= 5'd16;
            bit_idx <= 3'd4;
            phase   <= 1'b0;
            done_q  <= 1'b0;
        end else begin
            case (mode)
                OFF: if (sync[1]) begin
                    if (trim_load) begin
                        code   <= {trim_in4, trim_in3, trim_in2, trim_in1, trim_in0};
                        done_q <= 1'b1;
                        mode   <= RUN;
                        ptr    <= 8'd1;
                    end else begin
                        code    <= 5'b10000;
                        bit_idx <= 3'd4;
                        phase   <= 1'b0;
                        mode    <= TRIM;
                    end
                end
                TRIM: if (!phase) begin
                    phase <= 1'b1;
                end else begin
                    phase <= 1'b0;
                    if (!q) code[bit_idx] <= 1'b0;
                    if (bit_idx == 3'd0) begin
                        done_q <= 1'b1;
                        mode   <= RUN;
                        ptr    <= 8'd1;
                    end else begin
                        code[bit_idx - 3'd1] <= 1'b1;
                        bit_idx <= bit_idx - 3'd1;
                    end
                end
                RUN: ptr <= {ptr[6:0], ptr[7]};
                default: mode <= OFF;
            endcase
        end
    end

    assign {ptr7, ptr6, ptr5, ptr4, ptr3, ptr2, ptr1, ptr0} = ptr;
    assign {mode1, mode0} = mode;
    assign tph = phase;
    assign {trim_out4, trim_out3, trim_out2, trim_out1, trim_out0} = code;
    assign done = done_q;
endmodule

`default_nettype wire
