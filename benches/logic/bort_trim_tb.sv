`timescale 1ns / 1ps

module bort_trim_tb;

    localparam int STEPS = 2000;
    localparam int DUMPED = 60;
    localparam time STEP = 10ns;
    localparam time SETTLE = 8ns;

    logic [3:0] t_in;
    logic       q;
    logic [3:0] t_out;

    bort_trim dut (.t_in(t_in), .q(q), .t_out(t_out));

    // reference: the code taken as the pulse started, else the pins
    logic [3:0] held;
    int failures = 0;
    int checks = 0;
    int step_count = 0;
    int seed = 32'h0b0a7;
    int vectors;

    function automatic logic [3:0] expected();
        return q ? held : t_in;
    endfunction

    task automatic check(string what);
        logic [3:0] want;
        want = expected();
        checks++;
        if (t_out !== want) begin
            failures++;
            if (failures <= 10)
                $display("fail: %s at %0t ns: q %b t_in %b t_out %b, expected %b",
                         what, $time, q, t_in, t_out, want);
        end
    endtask

    // one event a step, checked before the next one
    task automatic apply(logic [3:0] code, logic level, string what);
        if (level && !q)
            held = t_in;
        t_in = code;
        q = level;
        #SETTLE;
        check(what);
        if (step_count < DUMPED)
            $fdisplay(vectors, "%0d %0d %0d %0d", step_count, code, level, expected());
        step_count++;
        #(STEP - SETTLE);
    endtask

    initial begin
        vectors = $fopen("vectors.txt", "w");
        $fdisplay(vectors, "step t_in q t_out");
        t_in = 4'd8;
        q = 1'b0;
        held = 4'd8;
        #STEP;

        // pulses with the code moved while they run
        apply(4'd8, 1'b0, "idle at code 8");
        apply(4'd8, 1'b1, "pulse at code 8");
        apply(4'd0, 1'b1, "code 0 during the pulse");
        apply(4'd0, 1'b0, "pulse over, code 0");
        apply(4'd8, 1'b0, "back to code 8");
        apply(4'd8, 1'b1, "pulse at code 8");
        apply(4'd15, 1'b1, "code 15 during the pulse");
        apply(4'd7, 1'b1, "code 7 during the pulse");
        apply(4'd15, 1'b0, "pulse over, code 15");
        apply(4'd15, 1'b1, "pulse at code 15");
        apply(4'd15, 1'b0, "pulse over");

        // every code held against every other
        for (int from = 0; from < 16; from++)
            for (int to = 0; to < 16; to++) begin
                if (to == from)
                    continue;
                apply(from[3:0], 1'b0, "walk, idle");
                apply(from[3:0], 1'b1, "walk, pulse");
                apply(to[3:0], 1'b1, "walk, code moved");
            end

        // Random codes and pulses. The code never moves in the step where q
        // toggles, as the flow's constraints keep it off q's edges.
        for (int n = 0; n < STEPS; n++) begin
            if ($urandom(seed) % 3 == 0)
                apply(t_in, !q, "random edge of q");
            else
                apply($urandom(seed), q, "random code");
        end

        $fclose(vectors);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
