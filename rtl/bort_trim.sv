`timescale 1ns / 1ps

module bort_trim (
    input  logic [3:0] t_in,
    input  logic       q,
    output logic [3:0] t_out
);

    // transparent between pulses
    always_latch begin
        if (!q)
            t_out <= t_in;
    end

endmodule
