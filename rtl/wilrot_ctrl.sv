// Wilrot controller
`timescale 1ns / 1ps
`default_nettype none

// scalar ports, inputs first: d_cosim maps them in order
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

    logic [1:0] sync;          // release synchroniser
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
