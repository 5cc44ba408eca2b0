`timescale 1ns / 1ps

// The trim code reaches the ramp only while no pulse runs, so a code written
// during a pulse takes effect from the next one.
module bort_trim (
    input  logic [3:0] t_in,
    input  logic       q,
    output logic [3:0] t_out
);

    always_latch begin
        if (!q)
            t_out <= t_in;
    end

endmodule
