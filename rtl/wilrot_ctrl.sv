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

    // ---- CLK rise: mode, pointer, TPH, DONE ----
    logic [1:0] sync;          // release synchroniser
    logic [1:0] mode;
    logic [7:0] ptr;
    logic       phase;         // TPH: this cycle's integration is compared at its end
    logic       pend;          // the comparator decided at this rise
    logic       done_q;
    // ---- CLK fall: the code, read by the OTA from RST's opening on ----
    logic [4:0] code;
    logic [2:0] bit_idx;       // the bit under test, 4 (MSB) down to 0
    logic       load_q;        // TRIM_LOAD, read once before the mode leaves OFF

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode   <= OFF;
            ptr    <= 8'd0;
            phase  <= 1'b0;
            pend   <= 1'b0;
            done_q <= 1'b0;
        end else begin
            pend <= mode == TRIM && phase;
            case (mode)
                OFF: if (sync[1]) begin
                    if (load_q) begin
                        done_q <= 1'b1;
                        mode   <= RUN;
                        ptr    <= 8'd1;
                    end else begin
                        phase <= 1'b1;
                        mode  <= TRIM;
                    end
                end
                // one cycle a bit; the cycle after bit 0's integration has no compare
                TRIM: if (phase) begin
                    phase <= bit_idx != 3'd0;
                end else begin
                    done_q <= 1'b1;
                    mode   <= RUN;
                    ptr    <= 8'd1;
                end
                RUN: ptr <= {ptr[6:0], ptr[7]};
                default: mode <= OFF;
            endcase
        end
    end

    // the decision of a CLK rise is read at the fall after it: RST has reset on the old code in
    // phi1, and the integration of phi2 runs on the new one
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code    <= 5'd16;
            bit_idx <= 3'd4;
            load_q  <= 1'b0;
        end else if (mode == OFF) begin
            // cleared at every fall of OFF as well: a reset held from power-up has no edge
            if (!sync[1]) begin
                code    <= 5'd16;
                bit_idx <= 3'd4;
                load_q  <= 1'b0;
            end else begin
                load_q <= trim_load;
                if (trim_load) code <= {trim_in4, trim_in3, trim_in2, trim_in1, trim_in0};
            end
        end else if (mode == TRIM && pend) begin
            if (!q) code[bit_idx] <= 1'b0;
            if (bit_idx != 3'd0) begin
                code[bit_idx - 3'd1] <= 1'b1;
                bit_idx <= bit_idx - 3'd1;
            end
        end
    end

    assign {ptr7, ptr6, ptr5, ptr4, ptr3, ptr2, ptr1, ptr0} = ptr;
    assign {mode1, mode0} = mode;
    assign tph = phase;
    assign {trim_out4, trim_out3, trim_out2, trim_out1, trim_out0} = code;
    assign done = done_q;
endmodule

`default_nettype wire
