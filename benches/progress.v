// Wilrot bench progress
`timescale 1ns / 1ps

// bench only: prints the cycle count to the run's log
module wilrot_progress (
    input  wire clk,
    output wire tick
);
    integer cycles = 0;
    always @(posedge clk) begin
        cycles = cycles + 1;
        if (cycles % 5 == 0) $display("progress: cycle %0d, %0.1f us", cycles, $realtime / 1000.0);
    end
    assign tick = clk;
endmodule
