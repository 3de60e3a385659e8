// Wilrot controller with progress
`timescale 1ns / 1ps
`default_nettype none

// simulation image only: wilrot_ctrl as it is, plus a cycle count on the run's log
module wilrot_ctrl_progress (
    input  wire clk, rst_n, trim_load, q, trim_in0, trim_in1, trim_in2, trim_in3, trim_in4,
    output wire ptr0, ptr1, ptr2, ptr3, ptr4, ptr5, ptr6, ptr7, mode0, mode1, tph,
    output wire trim_out0, trim_out1, trim_out2, trim_out3, trim_out4, done
);
    wilrot_ctrl ctrl (.*);

    integer cycles = 0;
    always @(posedge clk) begin
        cycles = cycles + 1;
        if (cycles % 5 == 0) $display("progress: cycle %0d, %0.1f us", cycles, $realtime / 1000.0);
    end
endmodule

`default_nettype wire
