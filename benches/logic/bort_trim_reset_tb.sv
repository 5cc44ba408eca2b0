`timescale 1ns / 1ps

module bort_trim_reset_tb;

    logic [3:0] t_in;
    logic       q;
    logic [3:0] t_out;

    bort_trim dut (.t_in(t_in), .q(q), .t_out(t_out));

    // q as bort_ctl drives it, unknown with no supply, low from power-up and while en is low
    logic supply_up;
    logic en;
    logic pulse;
    assign q = (supply_up === 1'b1 && en === 1'b1) ? pulse : (supply_up === 1'b1 ? 1'b0 : 1'bx);

    int unknown = 0;
    int checks = 0;

    task automatic check(string what);
        checks++;
        if ($isunknown(t_out)) begin
            unknown++;
            $display("unknown: %s at %0t ns: q %b t_in %b t_out %b", what, $time, q, t_in, t_out);
        end
    endtask

    task automatic fire(logic [3:0] during);
        pulse = 1'b1;
        #20ns;
        t_in = during;
        #20ns;
        pulse = 1'b0;
        #60ns;
    endtask

    initial begin
        // nothing powered
        supply_up = 1'b0;
        en = 1'bx;
        pulse = 1'bx;
        t_in = 4'bx;
        #100ns;

        // supply up with en low, then the pins settle
        supply_up = 1'b1;
        en = 1'b0;
        #50ns;
        t_in = 4'd8;
        #10ns;
        check("after power-up, en low");

        // en tied high from power-up
        en = 1'b1;
        pulse = 1'b0;
        #10ns;
        check("en high, idle");
        fire(4'd3);
        check("after a pulse");

        // en falls while idle, and during a pulse with the code moved
        en = 1'b0;
        #10ns;
        check("en fell while idle");
        en = 1'b1;
        #10ns;
        pulse = 1'b1;
        #10ns;
        t_in = 4'd12;
        #10ns;
        en = 1'b0;
        pulse = 1'b0;
        #10ns;
        check("en fell during a pulse");
        t_in = 4'd5;
        #10ns;
        check("code moved with en low");

        // supply lost and back
        supply_up = 1'b0;
        en = 1'bx;
        t_in = 4'bx;
        #100ns;
        supply_up = 1'b1;
        en = 1'b0;
        #20ns;
        t_in = 4'd8;
        #10ns;
        check("after the supply returns");

        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
